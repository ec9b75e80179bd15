# ---------------------------------------------------------------------------
# coldstart.py: timed cold start of patiq_ctrl around the plant
# ---------------------------------------------------------------------------
import json
import os

import cocotb
from cocotb.triggers import Timer

from harness import RESET_S, fits, start

SETTLED_S = 10e-12
LIMIT_S = 100e-6
AFTER_LOCK_S = 10e-6


@cocotb.test()
async def timed_cold_start(dut):
    fit = fits()[0]
    loop = await start(dut, fit)
    await loop.until(lambda: loop.outputs["lock"] == 1, LIMIT_S)
    locked = loop.first("lock", 1)
    if locked is not None:
        await loop.wait(AFTER_LOCK_S)

    settled = loop.plant.settled(SETTLED_S)
    out = loop.outputs
    result = {
        "corner": fit.corner,
        "lock_s": None if locked is None else locked - RESET_S,
        "settled_s": None if locked is None or settled is None else settled - RESET_S,
        "band": out["band"], "tail": out["tail"], "vctrl_v": loop.plant.vctrl,
        "lol": bool(loop.ever("lol", 1)), "run_s": loop.time,
    }
    loop.running = False
    await Timer(20, unit="ns")
    with open(os.environ["PATIQ_RESULT"], "w") as handle:
        json.dump(result, handle, indent=1)
