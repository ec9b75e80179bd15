# ---------------------------------------------------------------------------
# times.py: wall and CPU time of every bench in a signoff run
# ---------------------------------------------------------------------------
"""python3 -m patiq_bench.times RUN

A run folder is any folder below RUN that holds the command line signoff wrote for it
(a file ending in .cmd). Its wall time runs from that file to the newest file in the
folder. Its CPU time is the sum of the ngspice runs in runs.csv, which the command
benches write; a deck bench is one ngspice process on one thread, so its CPU time is
taken as its wall time and marked so."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

from .spice import RUNS


@dataclass
class Timed:
    label: str
    wall: float
    cpu: float
    measured: bool


def folder_time(folder):
    """Timed entry of one run folder; a garbled runs.csv raises ValueError."""
    folder = Path(folder)
    marks = sorted(folder.glob("*.cmd"))
    if not marks:
        raise ValueError(f"{folder} holds no .cmd file: not a run folder")
    start = min(mark.stat().st_mtime for mark in marks)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    runs = folder / RUNS
    if not runs.is_file():
        return Timed(str(folder), end - start, end - start, False)
    with open(runs, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise ValueError(f"{runs} lists no run")
    try:
        cpu = sum(float(row["cpu_s"]) for row in rows)
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{runs} holds a line that is not name, wall and CPU seconds") from None
    return Timed(str(folder), end - start, cpu, True)


def run_times(run):
    """Timed entries of every run folder below run, labelled by their path below it."""
    run = Path(run)
    if not run.is_dir():
        raise ValueError(f"{run} is not a folder")
    folders = sorted({mark.parent for mark in run.rglob("*.cmd")})
    if not folders:
        raise ValueError(f"{run} holds no run folder")
    entries = []
    for folder in folders:
        entry = folder_time(folder)
        entry.label = str(folder.relative_to(run))
        entries.append(entry)
    return entries


def table(entries):
    """Lines of the table, slowest wall time first, with the totals."""
    lines = [f"{'run':<48} {'wall_min':>8} {'cpu_min':>8}"]
    for entry in sorted(entries, key=lambda entry: -entry.wall):
        mark = "" if entry.measured else "  (CPU taken as wall)"
        lines.append(f"{entry.label:<48} {entry.wall / 60:8.1f} {entry.cpu / 60:8.1f}{mark}")
    lines.append(f"{'total of the runs':<48} {sum(e.wall for e in entries) / 60:8.1f} "
                 f"{sum(e.cpu for e in entries) / 60:8.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="patiq_bench.times")
    parser.add_argument("run", help="folder of a signoff run, for example build/signoff/patiq")
    arguments = parser.parse_args(argv)
    try:
        lines = table(run_times(arguments.run))
    except (OSError, ValueError) as error:
        print(f"times: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
