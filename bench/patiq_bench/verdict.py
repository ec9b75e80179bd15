# ---------------------------------------------------------------------------
# verdict.py: rows of a signoff sim log against the pending list
# ---------------------------------------------------------------------------
"""python3 -m patiq_bench.verdict LOG [--pending FILE] [--limits FILE]"""

import argparse
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

from .spice import ROOT

PROJECT = "patiq"
ROW = re.compile(r"^row (\w[\w.+-]*), ([^:]+): (.*)$")
FAILED_RUN = re.compile(r"runs failed|; see \S+$|no line 'name = number' was printed")


def pending_rows(text):
    """{row: reason} of the pending list's patiq:spec:ROW keys (a * in ROW is kept as a pattern)."""
    found = {}
    for line in text.splitlines():
        words = line.split(maxsplit=1)
        if not words or words[0].startswith("#"):
            continue
        project, _, rest = words[0].partition(":spec:")
        if rest and fnmatch.fnmatch(PROJECT, project):
            found[rest] = words[1] if len(words) > 1 else ""
    return found


def stretch_rows(text):
    entries = tomllib.loads(text).get("spec", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) and "name" in entry for entry in entries):
        raise ValueError("the limits hold a spec that is not a list of named rows")
    return {entry["name"] for entry in entries if entry.get("stretch")}


def judge(log, pending, stretch=()):
    """(lines to print, failed) for the rows that a signoff sim log reports."""
    rows = [match.groups() for match in map(ROW.match, log.splitlines()) if match]
    lines, failed = [], False
    if not rows:
        return ["no row was reported: the run did not finish"], True
    for line in log.splitlines():
        if not line.startswith("row ") and ": " in line and FAILED_RUN.search(line):
            lines.append(f"run failed: {line}")
            failed = True

    for name, status, detail in rows:
        if status.startswith("met") or status == "measured":
            continue
        reason = next((text for key, text in pending.items() if fnmatch.fnmatch(name, key)), None)
        if status.startswith("not measured"):
            lines.append(f"row {name} not measured: {detail}")
            failed = True
        elif name in stretch:
            lines.append(f"row {name} missed, a stretch row: {detail}")
        elif reason is not None:
            lines.append(f"row {name} missed, pending: {detail}")
        else:
            lines.append(f"row {name} missed and not pending: {detail}")
            failed = True
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description="Names the rows of a signoff sim log that miss.")
    parser.add_argument("log")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "patiq.limits.toml"))
    args = parser.parse_args()
    try:
        log = Path(args.log).read_text(errors="replace")
        pending = pending_rows(Path(args.pending).read_text())
        stretch = stretch_rows(Path(args.limits).read_text())
    except (OSError, ValueError) as error:
        print(f"verdict: {error}", file=sys.stderr)
        return 1
    lines, failed = judge(log, pending, stretch)
    for line in lines:
        print(f"verdict: {line}")
    print(f"verdict: {'FAILED' if failed else 'every row met or pending'}")
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
