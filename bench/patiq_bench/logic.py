# ---------------------------------------------------------------------------
# logic.py: runs patiq_ctrl in Icarus, alone and around the plant
# ---------------------------------------------------------------------------
"""Bench `logic`: the reset test and every closed-loop case of patiq_ctrl."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from patiq.fit import load

from .blocks import LOGIC_BENCH, RTL, simulate_logic
from .spice import ROOT, SimulationError, command

FITS = [ROOT / "model" / "fits" / f"{corner}.json" for corner in ("typical", "slow", "fast")]
CASES = ("cold_start_corners", "centre_after_first_lock", "centre_at_bank_end", "trim_never_flips", "outside_every_band", "reference_loss", "frequency_jump",
         "auto_recalibration", "free_running_half_band", "lock_window", "search_nearest", "modes_and_registers",
         "calibrate_cold_run_hot")


def closed_loop(folder, fits):
    """Runs every case; returns the list of checks."""
    folder = Path(folder).resolve()
    (folder / "checks.json").unlink(missing_ok=True)
    simulate_logic(folder, "closed_loop", fits)
    checks = json.loads((folder / "checks.json").read_text())
    missing = [name for name in CASES if not any(c["case"].startswith(name) for c in checks)]
    if missing:
        raise SimulationError(f"cases with no checks: {', '.join(missing)}")
    return checks


# ---- reset test, plain Icarus ----
def reset_test(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    try:
        compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                                   str(RTL), str(LOGIC_BENCH / "reset_tb.sv")], capture_output=True, text=True)
        if compile_.returncode != 0:
            raise SimulationError(f"iverilog: {compile_.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise SimulationError(f"reset test: {error}") from error
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not found or "reset test done" not in run.stdout:
        raise SimulationError(f"reset test did not finish: {run.stdout[-400:]} {run.stderr[-400:]}")
    return int(found.group(1))


# ---- bench ----
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--fits", nargs="+", default=[str(f) for f in FITS])
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    try:
        for path in args.fits:
            load(path)
        unknown = reset_test(folder / "reset")
        checks = closed_loop(folder / "closed_loop", args.fits)
    except (SimulationError, ValueError) as error:
        print(f"logic: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    failed = [c for c in checks if not c["passed"]]
    for check in failed:
        print(f"failed: {check['case']}: {check['check']} {check['detail']}")
    print(f"checks = {len(checks)}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    command("logic", main)
