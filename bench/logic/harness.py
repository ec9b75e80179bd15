# ---------------------------------------------------------------------------
# harness.py: the plant driven around patiq_ctrl in cocotb
# ---------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from patiq.fit import load
from patiq.plant import Codes, Plant

PS = 1e-12
RESET_S = 100e-9
POLL_S = 64e-9

# ---- register map ----
CONTROL, BAND, TAIL, ICP, AMP, STATUS, STATE, TRIPS, COUNT_LO, COUNT_HI, LOCK_LO, LOCK_HI = range(12)
TRACK, HOLD, RESET = 0, 1, 2
RECAL, MANUAL = 0x04, 0x08
LOCKED, LOST, FAILED, TRIM1_STUCK, TRIM2_STUCK, TRIP_LO, TRIP_HI, REF_LOST = (1 << k for k in range(8))
S_OFF, S_BIAS, S_TRIM, S_GAP, S_COUNT, S_TRIM2, S_VGAP, S_VCOUNT, S_RUN, S_HOLD, S_FAILED = range(11)


def fits():
    return [load(path) for path in os.environ["PATIQ_FITS"].split(os.pathsep)]


def decode(raw):
    return {
        "band": raw & 0xF, "tail": (raw >> 4) & 0x1F, "icp": (raw >> 9) & 0x7, "amp": (raw >> 12) & 0xF,
        "osc_en": (raw >> 16) & 1, "pump_en": (raw >> 17) & 1, "preset": (raw >> 18) & 1,
        "settle": (raw >> 19) & 1, "lock": (raw >> 20) & 1, "lol": (raw >> 21) & 1,
    }


class Loop:
    """Runs the plant one reference cycle at a time and applies its edges to the DUT.
    Output changes are recorded with the plant's time, which starts at zero here."""

    def __init__(self, dut, fit, **options):
        self.dut = dut
        self.plant = Plant(fit, **options)
        self.origin_ps = get_sim_time(unit="ps")
        self.now_ps = self.origin_ps
        self.raw = None
        self.codes = Codes()
        self.changes = []          # (time, output dict)
        self.running = True
        self.handles = {name: getattr(dut, name)
                        for name in ("clk", "fbclk", "amp_hi", "vctrl_lo", "vctrl_hi", "phase_wide")}

    @property
    def time(self):
        return (self.now_ps - self.origin_ps) * PS

    @property
    def outputs(self):
        return decode(self.raw) if self.raw is not None else decode(0)

    def read(self):
        value = self.dut.codes.value
        if not value.is_resolvable:
            return
        raw = int(value)
        if raw != self.raw:
            self.raw = raw
            out = decode(raw)
            self.changes.append((self.plant.time, out))
            self.codes = Codes(band=out["band"], tail=out["tail"], icp=out["icp"], amp=out["amp"],
                               osc_en=bool(out["osc_en"]), pump_en=bool(out["pump_en"]),
                               preset=bool(out["preset"]), settle=bool(out["settle"]))

    async def advance(self, time):
        target = self.origin_ps + round(time / PS)
        if target > self.now_ps:
            await Timer(target - self.now_ps, unit="ps")
            self.now_ps = target

    async def drive(self):
        while self.running:
            self.read()
            for time, name, value in self.plant.step(self.codes):
                await self.advance(time)
                self.handles[name].value = value
            await self.advance(self.plant.time)

    def start(self):
        return cocotb.start_soon(self.drive())

    # ---- queries on the record ----
    def first(self, name, value, after=0.0):
        """Time of the first change of an output to value at or after a time."""
        level = None
        for time, out in self.changes:
            if out[name] == value and level != value and time >= after:
                return time
            level = out[name]
        return None

    def ever(self, name, value, after=0.0, before=float("inf")):
        level = None
        for time, out in self.changes:
            if time > before:
                break
            if time < after:
                level = out[name]
                continue
            if out[name] == value:
                return True
        return level == value

    async def until(self, condition, timeout):
        end = self.time + timeout
        while not condition():
            if self.time >= end:
                return False
            await Timer(round(POLL_S / PS), unit="ps")
        return True

    async def wait(self, seconds):
        await Timer(round(seconds / PS), unit="ps")


# ---- register port ----
async def access(dut, address, data=None):
    """Four-phase handshake; returns cfg_rdata for a read."""
    dut.cfg_addr.value = address
    dut.cfg_we.value = int(data is not None)
    dut.cfg_wdata.value = data or 0
    await Timer(2, unit="ns")
    dut.cfg_req.value = 1
    for _ in range(400):
        await Timer(8, unit="ns")
        if dut.cfg_ack.value == 1:
            break
    else:
        raise TimeoutError(f"no cfg_ack for address {address}")
    value = int(dut.cfg_rdata.value)
    dut.cfg_req.value = 0
    for _ in range(400):
        await Timer(8, unit="ns")
        if dut.cfg_ack.value == 0:
            return value
    raise TimeoutError(f"cfg_ack stuck high after address {address}")


async def start(dut, fit, **options):
    """Asserts rst_n, starts the plant and releases rst_n at RESET_S of the plant's time."""
    dut.rst_n.value = 0
    dut.cfg_req.value = 0
    await Timer(1, unit="ns")
    loop = Loop(dut, fit, **options)
    for handle in loop.handles.values():
        handle.value = 0
    loop.start()
    await Timer(round(RESET_S / PS), unit="ps")
    dut.rst_n.value = 1
    return loop


# ---- checks ----
class Checks:
    def __init__(self, folder):
        self.path = Path(folder) / "checks.json"
        self.items = json.loads(self.path.read_text()) if self.path.exists() else []

    def __call__(self, case, name, passed, detail=""):
        passed = bool(passed)
        self.items.append({"case": case, "check": name, "passed": passed, "detail": str(detail)})
        cocotb.log.info("%s %s: %s %s", "pass" if passed else "FAIL", case, name, detail)
        self.path.write_text(json.dumps(self.items, indent=1))
        return passed
