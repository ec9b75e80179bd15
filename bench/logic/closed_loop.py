# ---------------------------------------------------------------------------
# closed_loop.py: self-checking cases of patiq_ctrl around the plant
# ---------------------------------------------------------------------------
import dataclasses
import functools
import math
import os

import cocotb
from cocotb.triggers import Timer
from patiq import operating

from harness import (AMP, BAND, CONTROL, COUNT_HI, COUNT_LO, FAILED, HOLD, ICP, LOCK_HI, LOCK_LO, LOCKED,
                     MANUAL, RECAL, REF_LOST, RESET, RESET_S, S_BIAS, S_FAILED, S_HOLD, S_OFF, S_RUN, S_TRIM,
                     STATE, STATUS, TAIL, TRACK, TRIM1_STUCK, TRIM2_STUCK, TRIP_HI, TRIP_LO, TRIPS, Checks, access, fits,
                     start)

US = 1e-6
NS = 1e-9
LOCK_LIMIT_S = 40 * US
SETTLED_PS = 10.0
FOLDER = os.environ["PATIQ_FOLDER"]


def case(function):
    """A case that raises counts as one failed check and lets the others run."""
    @functools.wraps(function)
    async def run(dut):
        checks = Checks(FOLDER)
        try:
            await function(dut, checks)
        except Exception as error:   # noqa: BLE001
            checks(function.__name__, "case ran to its end", False, repr(error))
        dut.cfg_req.value = 0
    return cocotb.test()(run)


# ---- helpers ----
def target_hz(fit):
    return fit.reference_hz * fit.divide


def nearest_band(fit):
    return min(range(16), key=lambda band: abs(fit.frequency(band, fit.vmid_v) - target_hz(fit)))


def lock_vctrl(fit, band):
    """vctrl at which a band holds the target, by bisection over the fitted points."""
    low, high = fit.vctrl_points_v[0], fit.vctrl_points_v[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if fit.frequency(band, middle) < target_hz(fit) else (low, middle)
    return 0.5 * (low + high)


async def cold_start(dut, fit, limit=60 * US, **options):
    loop = await start(dut, fit, **options)
    await loop.until(lambda: loop.outputs["lock"] == 1, limit)
    return loop


def settled(loop, span):
    """Worst |phase error| in ps over the last span seconds."""
    history = loop.plant.history
    start = loop.plant.time - span
    errors = [abs(e) / 1e-12 for t, e in zip(history["time"], history["error"]) if t >= start]
    return max(errors) if errors and not any(math.isnan(e) for e in errors) else math.inf


async def stop(loop):
    loop.running = False
    await Timer(20, unit="ns")


# ---- cold start at each corner ----
@case
async def cold_start_corners(dut, checks):
    # each corner with its own phase of the fbclk divider against clk
    for fit, phase in zip(fits(), (1, 0, 3)):
        name = f"cold_start_corners_{fit.corner}"
        loop = await cold_start(dut, fit, feedback_phase=phase)
        locked = loop.first("lock", 1)
        checks(name, "lock within 40 us", locked is not None and locked - RESET_S <= LOCK_LIMIT_S,
               f"{(locked - RESET_S) / US:.2f} us" if locked else "never")
        await loop.wait(6 * US)
        out = loop.outputs
        checks(name, "lol stays low", not loop.ever("lol", 1))
        checks(name, "phase settled within 10 ps", settled(loop, 1 * US) < SETTLED_PS,
               f"{settled(loop, 1 * US):.2f} ps")
        checks(name, "vctrl inside the window", fit.vlo_v < loop.plant.vctrl < fit.vhi_v,
               f"{loop.plant.vctrl:.3f} V")
        checks(name, "band next to the nearest at vmid", abs(out["band"] - nearest_band(fit)) <= 1,
               f"band {out['band']}, nearest {nearest_band(fit)}")
        amplitude = fit.tail_amplitude_v
        target = fit.amp_target_v[out["amp"]] + fit.comparator_offset_v
        best = max([code for code in range(32) if amplitude[code] <= target] or [0])
        checks(name, "tail trimmed to the target", abs(out["tail"] - best) <= 1, f"tail {out['tail']}, best {best}")
        status = await access(dut, STATUS)
        checks(name, "status shows lock alone", status == LOCKED, f"status {status:#04x}")
        running = [o for t, o in loop.changes if o["pump_en"]]
        checks(name, "preset released with the pump", all(o["preset"] == 0 for o in running) and running)
        checks(name, "tail filter bypass open when counting",
               all(o["settle"] == 0 for t, o in loop.changes if o["pump_en"]))
        checks(name, "bypass closed from the oscillator start", loop.first("settle", 1) == loop.first("osc_en", 1))
        await stop(loop)


# ---- first lock outside the window ----
def extended(fit, span=0.2):
    """The fit with every band curve continued past both ends of its points along its end
    slopes, so that a shifted curve still reaches the target."""
    points = fit.vctrl_points_v
    curves = []
    for curve in fit.band_frequency_hz:
        low = (curve[1] - curve[0]) / (points[1] - points[0])
        high = (curve[-1] - curve[-2]) / (points[-1] - points[-2])
        curves.append([curve[0] - low * span] + list(curve) + [curve[-1] + high * span])
    return dataclasses.replace(fit, vctrl_points_v=[points[0] - span] + list(points) + [points[-1] + span],
                               band_frequency_hz=curves)


async def first_lock_at(dut, fit, landing):
    """Cold start whose tuning curves move as the pump starts, so that the calibrated band
    first locks at vctrl = landing. Returns the loop and that band."""
    loop = await start(dut, extended(fit))
    await loop.until(lambda: loop.outputs["pump_en"] == 1, 40 * US)
    band = loop.outputs["band"]
    loop.plant.tuning_shift_v = landing - lock_vctrl(fit, band)
    return loop, band


def vctrl_before(loop, time):
    """vctrl of the last reference cycle that started before a time."""
    history = loop.plant.history
    return next(v for t, v in zip(reversed(history["time"]), reversed(history["vctrl"])) if t < time)


@case
async def centre_after_first_lock(dut, checks):
    corners = {fit.corner: fit for fit in fits()}
    for corner, landing in (("slow", 0.38), ("typical", 0.38), ("typical", 0.77)):
        fit = corners[corner]
        name = f"centre_after_first_lock_{fit.corner}_{landing * 1e3:.0f}mV"
        step = 1 if landing < fit.vlo_v else -1
        loop, band = await first_lock_at(dut, fit, landing)
        await loop.until(lambda: loop.outputs["band"] != band or loop.outputs["lock"] == 1, 20 * US)
        stepped = next((t for t, o in loop.changes if o["pump_en"] and o["band"] != band), loop.time)
        first = vctrl_before(loop, stepped)
        checks(name, "first acquisition outside the window, lock low",
               not fit.vlo_v <= first <= fit.vhi_v and loop.outputs["lock"] == 0, f"{first:.3f} V")
        await loop.until(lambda: loop.outputs["lock"] == 1, 20 * US)
        locked = loop.first("lock", 1)
        checks(name, "lock within 40 us", locked is not None and locked - RESET_S <= LOCK_LIMIT_S,
               f"{(locked - RESET_S) / US:.2f} us" if locked else "never")
        checks(name, "lock only after the step", locked is not None and locked > stepped)
        checks(name, "band stepped once toward the centre", loop.outputs["band"] == band + step,
               f"band {band} to {loop.outputs['band']}")
        checks(name, "vctrl inside the window at lock", fit.vlo_v < loop.plant.vctrl < fit.vhi_v,
               f"{loop.plant.vctrl:.3f} V")
        await loop.wait(4 * US)
        checks(name, "vctrl stays inside the window", fit.vlo_v < loop.plant.vctrl < fit.vhi_v,
               f"{loop.plant.vctrl:.3f} V")
        checks(name, "no lol", not loop.ever("lol", 1))
        checks(name, "phase settled within 10 ps", settled(loop, 1 * US) < SETTLED_PS,
               f"{settled(loop, 1 * US):.2f} ps")
        status = await access(dut, STATUS)
        checks(name, "status shows lock alone, no trips", status == LOCKED and await access(dut, TRIPS) == 0,
               f"status {status:#04x}")
        await stop(loop)


@case
async def centre_at_bank_end(dut, checks):
    """Every band above the target, so the search ends at band 15, whose first lock lands
    below vlo. No band is left to step to: lock rises, the trip sets its status bit alone."""
    name = "centre_at_bank_end"
    fit = fits()[0]
    scale = target_hz(fit) * 256.6 / 256 / fit.frequency(15, fit.vmid_v)
    fast = dataclasses.replace(fit, band_frequency_hz=[[f * scale for f in c] for c in fit.band_frequency_hz])
    loop, band = await first_lock_at(dut, fast, 0.38)
    checks(name, "search ends at band 15", band == 15, band)
    await loop.until(lambda: loop.outputs["lock"] == 1, 20 * US)
    locked = loop.first("lock", 1)
    checks(name, "lock within 40 us", locked is not None and locked - RESET_S <= LOCK_LIMIT_S,
           f"{(locked - RESET_S) / US:.2f} us" if locked else "never")
    checks(name, "band 15 kept", loop.outputs["band"] == 15, loop.outputs["band"])
    checks(name, "vctrl below vlo, inside the pump's window", 0.35 < loop.plant.vctrl < fast.vlo_v,
           f"{loop.plant.vctrl:.3f} V")
    await loop.wait(4 * US)
    status = await access(dut, STATUS)
    checks(name, "trip sets its status bit, lock held", status == LOCKED | TRIP_LO and loop.outputs["band"] == 15,
           f"status {status:#04x}")
    checks(name, "no lol", not loop.ever("lol", 1))
    await stop(loop)


# ---- calibrations that cannot succeed ----
@case
async def trim_never_flips(dut, checks):
    fit = fits()[0]
    # every code short of the lowest amplitude target, so no trim bit ever flips
    scale = 0.9 * min(target for target in fit.amp_target_v if target > 0) / max(fit.tail_amplitude_v)
    weak = dataclasses.replace(fit, tail_amplitude_v=[scale * a for a in fit.tail_amplitude_v])
    loop = await cold_start(dut, weak)
    checks("trim_never_flips", "locks with the last code", loop.outputs["lock"] == 1)
    checks("trim_never_flips", "tail kept at full scale", loop.outputs["tail"] == 31, loop.outputs["tail"])
    status = await access(dut, STATUS)
    checks("trim_never_flips", "both trim bits set", status & (TRIM1_STUCK | TRIM2_STUCK) == TRIM1_STUCK | TRIM2_STUCK,
           f"status {status:#04x}")
    await stop(loop)


@case
async def outside_every_band(dut, checks):
    fit = fits()[0]
    lowest = min(min(curve) for curve in fit.band_frequency_hz)
    scale = 1.03 * target_hz(fit) / lowest
    fast = dataclasses.replace(fit, band_frequency_hz=[[f * scale for f in c] for c in fit.band_frequency_hz])
    loop = await cold_start(dut, fast, limit=140 * US)
    checks("outside_every_band", "lock never asserts", not loop.ever("lock", 1))
    checks("outside_every_band", "search ends at the lowest band", loop.outputs["band"] == 15, loop.outputs["band"])
    checks("outside_every_band", "failed state", await access(dut, STATE) == S_FAILED)
    status = await access(dut, STATUS)
    checks("outside_every_band", "failed bit set, lol low", status & (FAILED | 0x2) == FAILED, f"status {status:#04x}")
    pumped = loop.first("pump_en", 1)
    failed_at = loop.first("pump_en", 0, after=pumped or 0)
    wait = (failed_at - pumped) / US if pumped and failed_at else math.inf
    checks("outside_every_band", "wait for lock ends after 100 us", 99.0 <= wait <= 101.0, f"{wait:.2f} us")
    checks("outside_every_band", "vctrl preset in the failed state", loop.outputs["preset"] == 1)
    await access(dut, CONTROL, TRACK)
    checks("outside_every_band", "a track write keeps the failed state", await access(dut, STATE) == S_FAILED)
    await access(dut, CONTROL, RESET)
    checks("outside_every_band", "reset mode leaves it", await access(dut, STATE) == S_OFF
           and await access(dut, STATUS) == 0 and loop.outputs["osc_en"] == 0)
    await access(dut, CONTROL, TRACK)
    checks("outside_every_band", "track starts a cold start", await access(dut, STATE) in (S_BIAS, S_TRIM))
    await stop(loop)


# ---- loss of lock ----
@case
async def reference_loss(dut, checks):
    fit = fits()[0]
    loop = await cold_start(dut, fit)
    await loop.wait(2 * US)
    loop.plant.reference_on = False
    lost = loop.time
    await loop.wait(1 * US)
    fell = loop.first("lock", 0, after=lost)
    rose = loop.first("lol", 1, after=lost)
    checks("reference_loss", "lock falls within 12 fbclk cycles", fell is not None and fell - lost < 12 * 16 * NS,
           f"{(fell - lost) / NS:.0f} ns" if fell else "never")
    checks("reference_loss", "lol rises with it", rose is not None and rose - lost < 12 * 16 * NS)
    await loop.wait(2 * US)
    back = loop.time
    loop.plant.reference_on = True
    checks("reference_loss", "lol holds while the reference returns",
           not loop.ever("lol", 0, after=lost + 200 * NS, before=back + 1 * US))
    await loop.until(lambda: loop.outputs["lock"] == 1, 60 * US)
    again = loop.first("lock", 1, after=back)
    checks("reference_loss", "relocks after the reference returns", again is not None, again)
    checks("reference_loss", "lol clears at the new lock", loop.outputs["lol"] == 0)
    status = await access(dut, STATUS)
    checks("reference_loss", "reference-lost bit set", status & REF_LOST, f"status {status:#04x}")
    await access(dut, STATUS, REF_LOST)
    checks("reference_loss", "reference-lost bit clears on a write", not await access(dut, STATUS) & REF_LOST)
    await stop(loop)

    # a loss in the middle of the band search voids its windows
    loop = await start(dut, fit)
    await loop.wait(12 * US)
    loop.plant.reference_on = False
    await loop.wait(1 * US)
    back = loop.time
    loop.plant.reference_on = True
    await loop.until(lambda: loop.outputs["lock"] == 1, 45 * US)
    again = loop.first("lock", 1, after=back)
    checks("reference_loss", "a loss in the search restarts the cold start",
           loop.first("settle", 1, after=back) is not None and again is not None and again - back < LOCK_LIMIT_S)
    checks("reference_loss", "oscillator kept on", not loop.ever("osc_en", 0, after=1 * US))
    checks("reference_loss", "band after the restarted search", abs(loop.outputs["band"] - nearest_band(fit)) <= 1,
           loop.outputs["band"])
    await stop(loop)


@case
async def frequency_jump(dut, checks):
    fit = fits()[0]
    loop = await cold_start(dut, fit)
    await loop.wait(2 * US)
    jump = loop.time
    loop.plant.reference_hz = 240e6
    await loop.wait(6 * US)
    rose = loop.first("lol", 1, after=jump)
    checks("frequency_jump", "lol within 5 us of a 4 % jump", rose is not None and rose - jump < 5 * US,
           f"{(rose - jump) / US:.2f} us" if rose else "never")
    checks("frequency_jump", "lock low after the jump", loop.outputs["lock"] == 0)
    checks("frequency_jump", "no recalibration while the bit is clear", loop.first("preset", 1, after=jump) is None)
    await access(dut, CONTROL, HOLD)
    await Timer(100, unit="ns")
    checks("frequency_jump", "hold masks lol", loop.outputs["lol"] == 0 and loop.outputs["pump_en"] == 0)
    await access(dut, CONTROL, TRACK)
    await Timer(100, unit="ns")
    checks("frequency_jump", "lol back in track until a new lock", loop.outputs["lol"] == 1)
    await stop(loop)


@case
async def auto_recalibration(dut, checks):
    fit = fits()[0]
    loop = await cold_start(dut, fit)
    await access(dut, CONTROL, TRACK | RECAL)
    first_band = loop.outputs["band"]
    await loop.wait(1 * US)
    jump = loop.time
    loop.plant.reference_hz = 242e6
    await loop.until(lambda: loop.outputs["lol"] == 1, 5 * US)
    lost = loop.first("lol", 1, after=jump)
    checks("auto_recalibration", "lol after the jump", lost is not None)
    restart = loop.first("preset", 1, after=jump)
    checks("auto_recalibration", "lol restarts the cold start",
           None not in (lost, restart) and restart - lost < 100 * NS)
    await loop.until(lambda: loop.outputs["lock"] == 1, 45 * US)
    again = loop.first("lock", 1, after=jump)
    checks("auto_recalibration", "relocks within 40 us", None not in (lost, again) and again - lost <= LOCK_LIMIT_S,
           f"{(again - lost) / US:.2f} us" if again else "never")
    checks("auto_recalibration", "a new band", loop.outputs["band"] > first_band,
           f"{first_band} to {loop.outputs['band']}")
    checks("auto_recalibration", "lol clears at the new lock", loop.outputs["lol"] == 0)
    await stop(loop)


@case
async def free_running_half_band(dut, checks):
    fit = fits()[0]
    loop = await cold_start(dut, fit)
    await loop.wait(1 * US)
    band = loop.outputs["band"]
    step = fit.frequency(band, fit.vmid_v) / fit.frequency(band + 1, fit.vmid_v) - 1
    loop.plant.free_run_hz = target_hz(fit) * (1 + step / 2)
    off = loop.time
    await loop.wait(30 * US)
    checks("free_running_half_band", "lol rises", loop.first("lol", 1, after=off) is not None)
    relocked = loop.first("lock", 1, after=off)
    checks("free_running_half_band", "never reads as locked", relocked is None,
           f"lock at {(relocked - off) / US:.2f} us" if relocked else f"offset {100 * step / 2:.2f} %")
    await stop(loop)


@case
async def lock_window(dut, checks):
    """The counter's own window, with the wide-pulse detector quiet: 1.7 % off must never lock,
    exactly on frequency must."""
    fit = fits()[0]
    for offset, expect in ((0.0172, False), (0.0, True)):
        loop = await start(dut, fit, wide_detector=False)
        loop.plant.free_run_hz = target_hz(fit) * (1 + offset)
        await access(dut, BAND, nearest_band(fit))
        await access(dut, CONTROL, RESET | MANUAL)
        await access(dut, CONTROL, TRACK | MANUAL)
        started = loop.time
        await loop.until(lambda: loop.outputs["lock"] == 1, 25 * US)
        locked = loop.first("lock", 1, after=started) is not None
        checks("lock_window", f"{100 * offset:.2f} % off {'locks' if expect else 'never locks'}", locked == expect)
        if expect:
            # two fbclk cycles gained at 1 % over 3.2 us: a move of exactly 2
            moved = loop.time
            loop.plant.free_run_hz = target_hz(fit) * 1.01
            await loop.wait(256 / (0.01 * target_hz(fit)))
            loop.plant.free_run_hz = target_hz(fit)
            await loop.wait(2 * US)
            checks("lock_window", "a move of 2 raises lol", loop.first("lol", 1, after=moved) is not None)
        await access(dut, CONTROL, TRACK)
        await stop(loop)


@case
async def search_nearest(dut, checks):
    """Adjacent bands at exact counts around the target. 257 and 255 tie, and the lower
    count wins; 257 and 254 give 257. Neither is stepped by the verify window."""
    fit = fits()[0]
    upper = nearest_band(fit)
    for high, low, expect in ((257, 255, upper + 1), (257, 254, upper)):
        name = f"search_nearest_{high}_{low}"
        counts = [high + 2.5 * (upper - k) if k <= upper else low - 2.5 * (k - upper - 1) for k in range(16)]
        curves = [[f * target_hz(fit) * count / 256 / fit.frequency(k, fit.vmid_v) for f in curve]
                  for k, (curve, count) in enumerate(zip(fit.band_frequency_hz, counts))]
        loop = await start(dut, dataclasses.replace(fit, band_frequency_hz=curves))
        await loop.until(lambda: loop.outputs["lock"] == 1, 45 * US)
        trims = [t for t, o in loop.changes if o["settle"]]
        second = [o["band"] for t, o in loop.changes if o["settle"] and t > trims[0] + 10 * US]
        checks(name, "search picks the nearest band", second and second[-1] == expect,
               f"band {second[-1] if second else None}, expected {expect}")
        checks(name, "verify keeps a band 1 count off", loop.outputs["band"] == expect, loop.outputs["band"])
        await stop(loop)


# ---- modes and registers ----
@case
async def modes_and_registers(dut, checks):
    fit = fits()[0]
    name = "modes_and_registers"
    loop = await cold_start(dut, fit)
    out = loop.outputs
    checks(name, "locked", out["lock"] == 1)

    # read-back of every register
    checks(name, "control reads track", await access(dut, CONTROL) == TRACK)
    checks(name, "band reads the output", await access(dut, BAND) == out["band"])
    checks(name, "tail reads the output", await access(dut, TAIL) == out["tail"])
    expected = operating.icp_code(out["tail"])
    checks(name, "icp follows the tail code", await access(dut, ICP) == expected == out["icp"], out["tail"])
    checks(name, "amp reads its reset value", await access(dut, AMP) == operating.DEFAULT_AMP_CODE == out["amp"])
    checks(name, "state reads run", await access(dut, STATE) == S_RUN)
    checks(name, "no window trips", await access(dut, TRIPS) == 0)
    count = await access(dut, COUNT_LO) + 256 * await access(dut, COUNT_HI)
    checks(name, "verify count within 1.5", abs(count - 256) <= 1, count)
    lock_value = await access(dut, LOCK_LO) + 256 * await access(dut, LOCK_HI)
    checks(name, "lock value is 10 bits", 0 <= lock_value < 1024, lock_value)
    checks(name, "unmapped address reads 0", await access(dut, 15) == 0)
    await access(dut, STATE, 0)
    await access(dut, COUNT_LO, 0)
    checks(name, "read-only registers ignore writes",
           await access(dut, STATE) == S_RUN and await access(dut, COUNT_LO) + 256 * await access(dut, COUNT_HI) == count)
    await access(dut, ICP, 6)
    await access(dut, AMP, 5)
    await Timer(40, unit="ns")
    checks(name, "icp keeps the tail's code outside manual", await access(dut, ICP) == expected == loop.outputs["icp"])
    checks(name, "amp written", await access(dut, AMP) == 5 == loop.outputs["amp"])
    await access(dut, CONTROL, TRACK | MANUAL)
    await Timer(40, unit="ns")
    checks(name, "icp written in manual", await access(dut, ICP) == 6 == loop.outputs["icp"])
    await access(dut, CONTROL, TRACK)
    await access(dut, ICP, 4)
    await access(dut, AMP, operating.DEFAULT_AMP_CODE)

    # handshake: ack follows req, data held while ack is high
    dut.cfg_addr.value = BAND
    dut.cfg_we.value = 0
    await Timer(100, unit="ns")
    checks(name, "no ack without a request", dut.cfg_ack.value == 0)
    dut.cfg_req.value = 1
    await Timer(100, unit="ns")
    held = int(dut.cfg_rdata.value)
    dut.cfg_addr.value = ICP
    await Timer(100, unit="ns")
    checks(name, "ack and data held with the request", dut.cfg_ack.value == 1 and int(dut.cfg_rdata.value) == held)
    dut.cfg_req.value = 0
    await Timer(100, unit="ns")
    checks(name, "ack drops after the request", dut.cfg_ack.value == 0)

    # hold with a fast droop: codes frozen, lol masked, a new lock value in track
    await access(dut, CONTROL, TRACK | RECAL)
    codes = (loop.outputs["band"], loop.outputs["tail"])
    held_at = loop.time
    held_vctrl = loop.plant.vctrl
    loop.plant.leak_a = -20e-9
    await access(dut, CONTROL, HOLD | RECAL)
    await loop.wait(24 * US)
    checks(name, "hold: pump off", loop.outputs["pump_en"] == 0)
    checks(name, "hold: lock cleared", loop.outputs["lock"] == 0 and loop.first("lock", 0, after=held_at))
    checks(name, "hold: lol masked", not loop.ever("lol", 1, after=held_at))
    checks(name, "hold: codes frozen", (loop.outputs["band"], loop.outputs["tail"]) == codes)
    checks(name, "hold: vctrl drifted", loop.plant.vctrl < held_vctrl - 0.005,
           f"{held_vctrl:.4f} to {loop.plant.vctrl:.4f} V")
    checks(name, "hold: state reads hold", await access(dut, STATE) == S_HOLD)
    loop.plant.leak_a = fit.leak_a
    back = loop.time
    await access(dut, CONTROL, TRACK | RECAL)
    await loop.until(lambda: loop.outputs["lock"] == 1, 20 * US)
    checks(name, "track: relocks", loop.first("lock", 1, after=back) is not None)
    checks(name, "track: no lol and no recalibration",
           not loop.ever("lol", 1, after=held_at) and loop.first("preset", 1, after=held_at) is None)
    await loop.wait(4 * US)
    checks(name, "track: lol stays low on the new lock value", not loop.ever("lol", 1, after=held_at))

    # reset mode clears the flags; track starts a cold start
    await access(dut, CONTROL, RESET)
    await Timer(100, unit="ns")
    out = loop.outputs
    checks(name, "reset: oscillator and pump off, vctrl preset",
           (out["osc_en"], out["pump_en"], out["preset"]) == (0, 0, 1))
    checks(name, "reset: flags cleared", (out["lock"], out["lol"]) == (0, 0) and await access(dut, STATUS) == 0)
    restart = loop.time
    await access(dut, CONTROL, TRACK)
    await loop.until(lambda: loop.outputs["lock"] == 1, 45 * US)
    again = loop.first("lock", 1, after=restart)
    checks(name, "track after reset: cold start locks", again is not None and again - restart < LOCK_LIMIT_S)

    # hold written during a cold start takes effect when the calibration ends
    await access(dut, CONTROL, RESET)
    restart = loop.time
    await access(dut, CONTROL, TRACK)
    await loop.wait(10 * US)
    await access(dut, CONTROL, HOLD)
    await loop.wait(25 * US)
    checks(name, "hold in a cold start: calibration ends in hold",
           await access(dut, STATE) == S_HOLD and loop.first("pump_en", 1, after=restart) is None
           and loop.outputs["preset"] == 0)
    checks(name, "hold in a cold start: band calibrated", abs(loop.outputs["band"] - nearest_band(fit)) <= 1)
    back = loop.time
    await access(dut, CONTROL, TRACK)
    await loop.until(lambda: loop.outputs["lock"] == 1, 20 * US)
    checks(name, "hold in a cold start: locks in track", loop.first("lock", 1, after=back) is not None)

    # manual codes skip the trims and the search
    band = loop.outputs["band"]
    await access(dut, BAND, band)
    await access(dut, TAIL, 21)
    await access(dut, CONTROL, RESET | MANUAL)
    restart = loop.time
    await access(dut, CONTROL, TRACK | MANUAL)
    await loop.until(lambda: loop.outputs["lock"] == 1, 20 * US)
    again = loop.first("lock", 1, after=restart)
    checks(name, "manual: codes from the registers", (loop.outputs["band"], loop.outputs["tail"]) == (band, 21))
    checks(name, "manual: locks without the search", again is not None and again - restart < 10 * US,
           f"{(again - restart) / US:.2f} us" if again else "never")
    await access(dut, CONTROL, TRACK)
    await stop(loop)


# ---- temperature after calibration ----
# The second drift is large enough that the window must trip wherever the band lands.
# ---- hold and back to track, the pump's enable kick in the plant ----
@case
async def hold_then_track(dut, checks):
    for fit in fits():
        name = f"hold_then_track_{fit.corner}"
        loop = await cold_start(dut, fit)
        await loop.wait(4 * US)
        codes = (loop.outputs["band"], loop.outputs["tail"])
        await access(dut, CONTROL, TRACK | RECAL)
        held_at = loop.time
        await access(dut, CONTROL, HOLD | RECAL)
        await loop.wait(5 * US)
        checks(name, "hold: pump off and lock cleared", loop.outputs["pump_en"] == 0 and loop.outputs["lock"] == 0)
        back = loop.time
        await access(dut, CONTROL, TRACK | RECAL)
        await loop.until(lambda: loop.outputs["lock"] == 1, 20 * US)
        again = loop.first("lock", 1, after=back)
        checks(name, "relocks in track", again is not None,
               f"{(again - back) / US:.2f} us" if again else "never")
        await loop.wait(4 * US)
        checks(name, "no lol", not loop.ever("lol", 1, after=held_at))
        checks(name, "no cold start", loop.first("preset", 1, after=held_at) is None
               and loop.first("settle", 1, after=held_at) is None)
        checks(name, "codes kept", (loop.outputs["band"], loop.outputs["tail"]) == codes)
        checks(name, "phase settled within 10 ps", settled(loop, 1 * US) < SETTLED_PS,
               f"{settled(loop, 1 * US):.2f} ps")
        await access(dut, CONTROL, TRACK)
        await stop(loop)


@case
async def calibrate_cold_run_hot(dut, checks):
    # The fit measured at -40 C, so that the calibration runs on the curves as measured and only the
    # heating leans on the drift. Moved 67 K from its own temperature at 2 mV/K, a fit's curves
    # shift 134 mV, and the band that the search picks can then end short of the reference.
    fit = next(fit for fit in fits() if fit.temperature_c == -40.0)
    for drift, must_trip in ((fit.vctrl_drift_v_per_k, False), (2.0e-3, True)):
        name = f"calibrate_cold_run_hot_{drift * 1e3:.2f}mV_per_K"
        loop = await cold_start(dut, dataclasses.replace(fit, vctrl_drift_v_per_k=drift), temperature_c=-40.0)
        checks(name, "locks at -40 C", loop.outputs["lock"] == 1)
        band = loop.outputs["band"]
        heated = loop.time
        ramp = 20 * US
        while loop.plant.temperature_c < 125.0:
            await loop.wait(0.5 * US)
            loop.plant.temperature_c = min(125.0, -40.0 + 165.0 * (loop.time - heated) / ramp)
        await loop.wait(8 * US)
        trips = await access(dut, TRIPS)
        status = await access(dut, STATUS)
        checks(name, "locked at 125 C", loop.outputs["lock"] == 1)
        checks(name, "lol never rises", not loop.ever("lol", 1, after=heated))
        checks(name, "vctrl inside the pump window", 0.35 < loop.plant.vctrl < 0.80, f"{loop.plant.vctrl:.3f} V")
        if must_trip:
            checks(name, "window trip steps the band up once", trips >= 1 and status & TRIP_HI
                   and loop.outputs["band"] == band - trips, f"trips {trips}, band {band} to {loop.outputs['band']}")
        else:
            checks(name, "band kept", loop.outputs["band"] == band and trips == 0, f"trips {trips}")
        await stop(loop)
