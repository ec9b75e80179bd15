# ---------------------------------------------------------------------------
# crossings.py: short benches at the corner crossings
# ---------------------------------------------------------------------------
import argparse
import datetime
import json
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")
DOC = Path("doc/blocks.rst")
BEGIN = ".. crossings table begin"
END = ".. crossings table end"

CROSSINGS = ["slow_cold", "fast_hot", "fast_wcs", "slow_bcs"]

# shortest bench of each block, roughly shortest first
BENCHES = [
    "bandgap", "bias", "lf", "vco_node", "tspc", "div2", "buffer",
    "comp_kick", "comp", "wcomp", "window", "bank", "vco_peak", "cp", "enable_kick", "technique",
    "pfd", "phase_wide",
]

# figures shown for a bench whose rows are left out or that has none
SHOWN = {
    "comp": ["offset_lo_mv", "offset_mid_mv", "offset_hi_mv", "decision_ns"],
    "wcomp": ["offset_lo_mv", "offset_mid_mv", "offset_hi_mv", "decision_ns"],
    "div2": ["ratio_7g0", "ratio_8g0", "ratio_8g8", "fb_mhz", "div_ma", "swing_v"],
    "buffer": ["duty_i_pct", "duty_q_pct", "swing_v", "delay_ps"],
}

# signoff cuts a long line short with "and N more"
FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<pairs>\w+=\S+(?:, \w+=\S+)*)(?: and \d+ more)?\s*$")
MESSAGE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:=]+): (?P<text>.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<rest>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()


def run_one(bench, crossing):
    folder = OUT / bench / crossing
    log = OUT / bench / f"{crossing}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--out", str(folder),
               "-j", "1", "--samples", "0"]

    dirty = bool(git("status", "--porcelain", "--untracked-files=no", "--", "xschem"))
    commit = git("rev-parse", "--short", "HEAD")
    schematic = git("log", "-1", "--format=%h", "--", "xschem") + ("+" if dirty else "")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    record = {
        "bench": bench,
        "crossing": crossing,
        "date": date,
        "exit": status,
        "wall_s": round(wall, 1),
        "cpu_s": round(cpu, 1),
        "commit": commit,
        "schematic": schematic,
        "command": " ".join(command),
    }
    (OUT / bench / f"{crossing}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------

def figure(name, value, line):
    # a value printed several times in one run comes as its range, least..greatest
    ends = value.split("..")
    if len(ends) > 2 or not all(re.fullmatch(NUMBER, end) for end in ends):
        raise CrossingError(f"figure {name}: no number in {line!r}")
    return tuple(float(end) for end in ends) if len(ends) == 2 else float(value)


def parse_log(text):
    figures, rows, messages = {}, [], []
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            value, _, rest = match["rest"].partition(" ")
            rest = rest.split(";")[0]
            unit, _, where = rest.rpartition(" at ")
            met = match["status"].startswith("met")
            if not re.fullmatch(NUMBER, value):
                value, met = None, False
            rows.append({
                "row": match["row"],
                "met": met,
                "status": match["status"],
                "value": None if value is None else float(value),
                "unit": unit.split(" (")[0].strip(),
                "where": where.strip(),
            })
            continue
        match = FIGURES.match(line)
        if match:
            for pair in match["pairs"].split(", "):
                name, value = pair.split("=", 1)
                figures.setdefault(match["where"].strip(), {})[name] = figure(name, value, line)
            continue
        match = MESSAGE.match(line)
        if match:
            messages.append(match["text"].split("; see ")[0])
    return figures, rows, messages


def read_run(record_path):
    record_path = Path(record_path)
    try:
        record = json.loads(record_path.read_text())
    except (OSError, ValueError) as error:
        raise CrossingError(f"{record_path}: {error}") from error
    for key in ("bench", "crossing", "date", "exit", "cpu_s", "schematic"):
        if key not in record:
            raise CrossingError(f"{record_path}: no {key}")

    log = record_path.with_suffix(".log")
    try:
        figures, rows, messages = parse_log(log.read_text())
    except OSError as error:
        raise CrossingError(f"{log}: {error}") from error

    problems = list(messages)
    if not figures:
        problems.append("no figure printed")
    missed = [row["row"] for row in rows if not row["met"]]
    if missed:
        problems.append("missed " + ", ".join(missed))
    if record["exit"] != 0 and not problems:
        problems.append(f"signoff sim exit {record['exit']}")
    record.update(figures=figures, rows=rows, problems=problems)
    return record


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def number(value):
    if isinstance(value, tuple):
        return "..".join(f"{end:.4g}" for end in value)
    return f"{value:.4g}"


def describe(run):
    if run["rows"]:
        parts = []
        for row in run["rows"]:
            where = run["crossing"]
            extra = row["where"].replace(where, "").strip()
            label = f"{row['row']} ({extra})" if extra else row["row"]
            mark = "" if row["met"] else " (missed)"
            parts.append(f"{label} {number(row['value'])} {row['unit']}{mark}".replace("  ", " "))
        return "; ".join(parts)
    values = run["figures"].get(run["crossing"], {})
    if not values and run["figures"]:
        values = next(iter(run["figures"].values()))
    names = [name for name in SHOWN.get(run["bench"], values) if name in values]
    return "; ".join(f"{name} {number(values[name])}" for name in names)


def run_column(run):
    if run["exit"] is None:
        return "none"
    return f"{run['date']}, {run['schematic']}, {cpu_time(run['cpu_s'])}"


def cpu_time(seconds):
    return f"{seconds:.0f} s" if seconds < 60 else f"{seconds / 60:.1f} min"


def result(run):
    if run["problems"]:
        return "fails: " + "; ".join(run["problems"])
    return "rows met" if run["rows"] else "figures only"


def table(runs):
    lines = [
        BEGIN,
        "",
        ".. This table is generated by bench/patiq_bench/crossings.py from the runs in",
        "   build/crossings. Do not edit it by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 10 10 48 14 18",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Rows, or figures where the bench has none",
        "     - Result",
        "     - Run (UTC, schematic, CPU)",
    ]
    for run in runs:
        lines += [
            f"   * - ``{run['bench']}``",
            f"     - {run['crossing']}",
            f"     - {describe(run) or 'none'}",
            f"     - {result(run)}",
            f"     - {run_column(run)}",
        ]
    lines += ["", END]
    return "\n".join(lines)


def write_table(document, runs):
    text = document.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise CrossingError(f"{document}: needs one '{BEGIN}' and one '{END}'")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    document.write_text(head + table(runs) + tail)


def not_run(bench, crossing):
    return {"bench": bench, "crossing": crossing, "date": "not run", "exit": None, "cpu_s": 0.0,
            "schematic": "", "figures": {}, "rows": [], "problems": ["not run"]}


def collect(folder, benches, crossings):
    runs = []
    for bench in benches:
        for crossing in crossings:
            record = Path(folder) / bench / f"{crossing}.json"
            if not record.exists() and not record.with_suffix(".log").exists():
                runs.append(not_run(bench, crossing))
            else:
                runs.append(read_run(record))
    return runs


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("--bench", action="append", help="bench to run (default every one)")
    parser.add_argument("--crossing", action="append", help="crossing to run (default every one)")
    args = parser.parse_args(argv)
    benches = args.bench or BENCHES
    crossings = args.crossing or CROSSINGS

    if args.action == "run":
        for bench in benches:
            for crossing in crossings:
                record = run_one(bench, crossing)
                print(f"{bench} {crossing}: exit {record['exit']}, {record['cpu_s']} s CPU", flush=True)
        return 0

    runs = collect(OUT, BENCHES, CROSSINGS)
    write_table(DOC, runs)
    failed = [f"{run['bench']} {run['crossing']}" for run in runs if run["problems"]]
    print(f"{len(runs)} runs written to {DOC}, {len(failed)} failing: {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
