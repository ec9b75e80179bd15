# ---------------------------------------------------------------------------
# logic.py: runs patiq_ctrl in Icarus, alone and around the plant
# ---------------------------------------------------------------------------
"""Bench `logic`, and the timed cold start that the model bench calls."""

import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "patiq_ctrl.sv"
BENCH = ROOT / "bench" / "logic"
TOP = "patiq_tb"
FITS = [ROOT / "model" / "fits" / f"{corner}.json" for corner in ("typical", "slow", "fast")]
CASES = ("cold_start_corners", "trim_never_flips", "outside_every_band", "reference_loss", "frequency_jump",
         "auto_recalibration", "free_running_half_band", "lock_window", "search_nearest", "modes_and_registers",
         "calibrate_cold_run_hot")


class SimulationError(RuntimeError):
    pass


# ---- cocotb on Icarus ----
def _runner(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[RTL, BENCH / f"{TOP}.sv"], hdl_toplevel=TOP, build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    return runner


def _simulate(folder, module, fits, extra=None, testcase=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = {
        "PYTHONPATH": os.pathsep.join([str(ROOT / "model"), str(BENCH), os.environ.get("PYTHONPATH", "")]),
        "PATIQ_FITS": os.pathsep.join(str(Path(f).resolve()) for f in fits),
        "PATIQ_FOLDER": str(folder),
        **(extra or {}),
    }
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    try:
        runner = _runner(folder)
        runner.test(test_module=module, hdl_toplevel=TOP, test_dir=BENCH, build_dir=folder / "sim",
                    extra_env=env, results_xml=str(results), testcase=testcase,
                    log_file=folder / f"{module}.log")
    except Exception as error:   # noqa: BLE001
        raise SimulationError(f"{module}: {error}") from error
    if not results.exists():
        raise SimulationError(f"{module}: no results in {results}")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    broken = [c.get("name") for c in cases if c.find("failure") is not None or c.find("error") is not None]
    if broken:
        raise SimulationError(f"{module}: the simulation stopped in {', '.join(broken)}")


def cold_start(fit, folder):
    """Cold start of the RTL around the plant at this fit: times to the lock flag (lock_s)
    and to settled phase (settled_s, within 10 ps and staying), from the release of rst_n.
    lock_s is None when lock did not rise within 100 us, settled_s when the phase error
    did not stay within 10 ps to the end of the run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"fit_{fit.corner}.json"
    fit.save(path)
    result = folder / f"coldstart_{fit.corner}.json"
    result.unlink(missing_ok=True)
    _simulate(folder, "coldstart", [path], {"PATIQ_RESULT": str(result)})
    if not result.exists():
        raise SimulationError(f"cold start at {fit.corner} wrote no result")
    return json.loads(result.read_text())


def closed_loop(folder, fits):
    """Runs every case; returns the list of checks."""
    folder = Path(folder).resolve()
    (folder / "checks.json").unlink(missing_ok=True)
    _simulate(folder, "closed_loop", fits)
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
                                   str(RTL), str(BENCH / "reset_tb.sv")], capture_output=True, text=True)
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
        unknown = reset_test(folder / "reset")
        checks = closed_loop(folder / "closed_loop", args.fits)
    except SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    failed = [c for c in checks if not c["passed"]]
    for check in failed:
        print(f"failed: {check['case']}: {check['check']} {check['detail']}")
    print(f"checks = {len(checks)}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
