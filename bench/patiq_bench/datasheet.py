# ---------------------------------------------------------------------------
# datasheet.py: datasheet row tables from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

CONFIG = Path("signoff/patiq.toml")
LIMITS = ".limits.toml"
DOC = Path("doc/datasheet.rst")
WORDING = Path(__file__).with_name("datasheet.toml")

HEADER = ["row", "where", "value", "unit", "netlist"]
MINUS = "\u2212"
DASH = "\u2013"
NOT_MEASURED = "not measured"
CORNERS = ["typical", "slow", "fast"]

COLUMNS = ["Row", "Parameter", "Limit", "Typical", "Slow", "Fast", "Unit", "Bench", "Source"]
TABLES = {
    "spec":    {"marker": "spec rows table", "widths": "14 24 11 9 9 9 7 8 9", "merged": False},
    "stretch": {"marker": "stretch rows table", "widths": "14 24 11 9 9 9 7 8 9", "merged": False},
    "own":     {"marker": "own rows table", "widths": "15 27 11 10 10 10 6 11", "merged": True},
}
RUN_MARKER = "rows run"
WIDTH = 105

INSTANCE = re.compile(r"^\s*x\S*\s", re.IGNORECASE)
PRINTED = r"^\s*{name}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$"
LIMIT_TEXT = re.compile(r"\((at (?:least|most) [^()]*)\)")


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error


def deck_cells(deck, library):
    if not deck.exists():
        raise DatasheetError(f"{deck}: no such deck")
    cells = set()
    for line in deck.read_text().splitlines():
        if INSTANCE.match(line):
            cells.update(word for word in line.split()[1:] if word in library)
    return cells


def read_config(path, root):
    """Corners, benches and rows of a configuration and the files it includes."""
    top = load_toml(path)
    files = [(path, top)] + [(root / name, load_toml(root / name)) for name in top.get("include", [])]

    library = set(top.get("library", {}).get("cells", []))
    extracted = {cell["name"] for cell in top.get("cell", []) if cell.get("extracted") or cell.get("layout")}
    if top.get("kind") == "analog" and top.get("library", {}).get("layout"):
        extracted |= library

    corners, benches, rows = [], {}, []
    for file, data in files:
        corners += [corner["name"] for corner in data.get("corner", [])]
        for bench in data.get("bench", []):
            if "cell" in bench:
                cells = bench["cell"]
                cells = set([cells] if isinstance(cells, str) else cells)
            elif "deck" in bench:
                cells = deck_cells(root / bench["deck"], library)
            else:
                cells = set()
            benches[bench["name"]] = {"cells": cells, "deck": "deck" in bench}
        for spec in data.get("spec", []):
            rows.append(dict(spec, file=file.name))
    return {"corners": corners, "benches": benches, "rows": rows, "extracted": extracted,
            "drawn": top.get("kind") == "analog"}


def wording():
    data = load_toml(WORDING)
    return {"parts": data["parts"], "source": data["source"], "units": data["units"],
            "rows": data.get("rows", {})}


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def read_values(path, corners):
    """values.csv as {row: {corner: [value, ...]}} and each row's units, refusing any line it
    cannot read."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(HEADER)}")

    values, units = {}, {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, value, unit_name, _ = fields
        if not re.fullmatch(r"\w+", row):
            raise DatasheetError(f"{path}:{number}: row name {row!r}")
        corner = re.match(r"\w+", where)
        if not corner or corner[0] not in corners:
            raise DatasheetError(f"{path}:{number}: no corner in {where!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r}") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value {value!r}")
        values.setdefault(row, {}).setdefault(corner[0], []).append(number_value)
        units.setdefault(row, set()).add(unit_name)
    return values, units


def find_values(folder):
    for path in (folder / "spec" / "values.csv", folder / "values.csv"):
        if path.exists():
            return path
    raise DatasheetError(f"{folder}: no spec/values.csv")


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    return {item["name"]: item for item in items}


def printed(folder, bench, corner, name):
    """A figure the bench printed at a corner where its row is not judged."""
    pattern = re.compile(PRINTED.format(name=re.escape(name)), re.MULTILINE)
    for log in ("command.log", "run.log"):
        path = folder / "spec" / bench / corner / log
        if path.exists():
            found = pattern.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


# ---------------------------------------------------------------------------
# Formatting
# ---------------------------------------------------------------------------

def literal(number):
    return str(number).replace("-", MINUS)


def symmetric(row):
    return "min" in row and "max" in row and row["min"] == -row["max"]


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if symmetric(row):
            return f"within ±{literal(high)}"
        return f"{literal(low)} to {literal(high)}"
    if high is not None:
        if high == 0 and not row.get("unit"):
            return "0"
        return f"≤ {literal(high)}"
    if low is not None:
        return f"≥ {literal(low)}"
    raise DatasheetError(f"row {row['name']}: no min or max")


def number(value, decimals, signed):
    if decimals is None:
        text = f"{value:.4g}"
        if "e" in text:
            text = f"{value:.3e}"
    else:
        # Round the printed digits half up. The float nearest 15.065 lies below it and would read 15.06.
        step = Decimal(1).scaleb(-decimals)
        text = str(Decimal(repr(value)).quantize(step, rounding=ROUND_HALF_UP))
    if float(text) == 0:
        text = text.lstrip("-")
    elif signed and value > 0:
        text = "+" + text
    return text.replace("-", MINUS)


def figure(values, row, decimals):
    """The cell of one corner: one value, the worst sample, or the span."""
    one_sided = ("min" in row) != ("max" in row)
    if row.get("samples") and not row.get("statistic") and one_sided:
        values = [max(values)] if "max" in row else [min(values)]
    low, high = min(values), max(values)
    signed = symmetric(row)
    if decimals is not None and high != 0 and low != 0 and max(abs(low), abs(high)) < 0.5 * 10 ** -decimals:
        return f"< {10 ** -decimals:.{decimals}f}"
    first, last = number(low, decimals, signed), number(high, decimals, signed)
    return first if first == last else f"{first} to {last}"


def missed(values, row):
    return any(("min" in row and value < row["min"]) or ("max" in row and value > row["max"])
               for value in values)


def unit(row, words):
    shown = words["rows"].get(row["name"], {}).get("unit")
    if shown is not None:
        return shown
    return words["units"].get(row.get("unit", ""), row.get("unit", ""))


def parameter(row, words):
    text = words["rows"].get(row["name"], {}).get("text")
    if text is None:
        text = re.sub(r"\s*\([^()]*\bbench\b[^()]*\)\s*$", "", row.get("about", row["name"]))
        text = text.replace("|", "\\|")
    return text


def source(row, config, words):
    bench = row["figure"].split(".")[0]
    if config["drawn"]:
        return "extracted"
    kind = words["source"].get(row["figure"]) or words["source"].get(bench) or "schematic"
    # a figure of a run with the behavioural oscillator and dividers holds no divider
    cells = config["benches"].get(bench, {}).get("cells", set())
    if cells & config["extracted"] and "behavioural" not in kind:
        kind += ", divider extracted"
    return kind


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def judged_corners(row, config):
    if "corners" in row:
        return list(row["corners"])
    if row.get("samples"):
        return ["typical"]
    return list(config["corners"])


def check_report(row, values, item):
    """The run's own verdict and limits must agree with this row as the table gives it."""
    if item is None:
        return
    text = LIMIT_TEXT.search(item.get("text", ""))
    if text:
        stated = {}
        for part in text[1].split(", "):
            side, bound = part.split()[1:3]
            stated["min" if side == "least" else "max"] = float(bound)
        given = {side: float(row[side]) for side in ("min", "max") if side in row}
        if stated != given:
            raise DatasheetError(f"row {row['name']}: the run judged against {text[1]}, "
                                 f"the configuration gives {given}")
    if values and (item["status"] == "fail") != missed([v for vs in values.values() for v in vs], row):
        raise DatasheetError(f"row {row['name']}: the run reports {item['status']}, the figures say otherwise")


def cells(row, values, config, folder, words):
    decimals = words["rows"].get(row["name"], {}).get("decimals")
    judged = judged_corners(row, config)
    bench, name = row["figure"].split(".", 1)
    shown = []
    for corner in CORNERS:
        here = values.get(corner)
        if here and corner in judged:
            text = figure(here, row, decimals)
            shown.append(text + " (missed)" if missed(here, row) else text)
        elif here:
            shown.append(f"({figure(here, row, decimals)})")
        elif corner in judged:
            shown.append(NOT_MEASURED)
        else:
            other = printed(folder, bench, corner, name) if folder else None
            shown.append(DASH if other is None else f"({figure([other], row, decimals)})")
    return shown


def table_rows(rows, config, run, words):
    lines = []
    for row in rows:
        values = run["values"].get(row["name"], {})
        units = run["units"].get(row["name"], set())
        if units and units != {row.get("unit", "")}:
            raise DatasheetError(f"row {row['name']}: the run gives it in {', '.join(sorted(units))}, "
                                 f"the configuration in {row.get('unit', 'no unit')!r}")
        check_report(row, values, run["report"].get(row["name"]))
        bench = row["figure"].split(".")[0]
        lines.append({
            "row": row["name"],
            "parameter": parameter(row, words),
            "limit": limit(row),
            "corners": cells(row, values, config, run["folder"], words),
            "unit": unit(row, words),
            "bench": f"``{bench}``",
            "source": source(row, config, words),
        })
    return lines


def own_order(rows, words):
    order = {f"{part}.toml": index for index, part in enumerate(words["parts"])}
    return sorted(rows, key=lambda row: order.get(row["file"], len(order)))


def split_rows(config, words):
    locked = [row["file"].endswith(LIMITS) for row in config["rows"]]
    spec = [row for row, limits in zip(config["rows"], locked) if limits and not row.get("stretch")]
    stretch = [row for row in config["rows"] if row.get("stretch")]
    own = own_order([row for row, limits in zip(config["rows"], locked) if not limits and not row.get("stretch")],
                    words)
    return {"spec": spec, "stretch": stretch, "own": own}


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def list_table(lines, widths, merged):
    columns = COLUMNS[:-2] + ["Bench, source"] if merged else COLUMNS
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for index, column in enumerate(columns):
        text.append(f"   {'* -' if index == 0 else '  -'} {column}")
    for line in lines:
        fields = [line["row"], line["parameter"], line["limit"], *line["corners"], line["unit"]]
        fields += [f"{line['bench']}, {line['source']}"] if merged else [line["bench"], line["source"]]
        for index, field in enumerate(fields):
            lead = "   * -" if index == 0 else "     -"
            text += textwrap.wrap(f"{lead} {field}", WIDTH, subsequent_indent=" " * 7,
                                  break_on_hyphens=False) or [lead]
    return text


def block(marker, body, run_name):
    return "\n".join([f".. {marker} begin", "",
                      f".. Written by python3 -m patiq_bench.datasheet from the {run_name}.",
                      "   Do not edit it by hand.", "", *body, "", f".. {marker} end"])


def replace(text, marker, body):
    begin, end = f".. {marker} begin", f".. {marker} end"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the datasheet needs one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + body + tail


def render(text, tables, run_name):
    for key, lines in tables.items():
        layout = TABLES[key]
        body = block(layout["marker"], list_table(lines, layout["widths"], layout["merged"]), run_name)
        text = replace(text, layout["marker"], body)
    sentence = (f"The tables of sections 6.1 to 6.3 are written by ``python3 -m patiq_bench.datasheet`` "
                f"from the {run_name}.")
    sentence = "\n".join(textwrap.wrap(sentence, WIDTH, break_on_hyphens=False))
    return replace(text, RUN_MARKER, f".. {RUN_MARKER} begin\n\n{sentence}\n\n.. {RUN_MARKER} end")


def read_run(folder, config):
    missing = [corner for corner in CORNERS if corner not in config["corners"]]
    if missing:
        raise DatasheetError(f"the configuration has no corner {', '.join(missing)}")
    values, units = read_values(find_values(folder), config["corners"])
    return {"folder": folder, "values": values, "units": units, "report": read_report(folder)}


def check_rows(run, rows, where):
    defined = {row["name"] for row in rows}
    stray = sorted(set(run["values"]) - defined)
    if stray:
        raise DatasheetError(f"{where} holds rows that no configuration defines: {', '.join(stray)}")


def build(folder, config_path=CONFIG, divider=None, divider_config_path=None, root=Path(".")):
    words = wording()
    config = read_config(config_path, root)
    run = read_run(folder, config)
    check_rows(run, config["rows"], folder)
    groups = split_rows(config, words)
    tables = {key: table_rows(rows, config, run, words) for key, rows in groups.items()}

    if divider is not None:
        drawn = read_config(divider_config_path, root)
        drawn_run = read_run(divider, drawn)
        check_rows(drawn_run, drawn["rows"], divider)
        tables["own"] += table_rows(drawn["rows"], drawn, drawn_run, words)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet", description="datasheet row tables from a sign-off run")
    parser.add_argument("run", type=Path, help="folder of a signoff run of signoff/patiq.toml")
    parser.add_argument("--run", dest="name", required=True, help='the run as the datasheet names it, e.g. '
                        '"CI run of commit b786f53"')
    parser.add_argument("--divider", type=Path, help="folder of the same run's signoff/cml_div2.toml")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--divider-config", type=Path, default=Path("signoff/cml_div2.toml"))
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)

    try:
        tables = build(args.run, args.config, args.divider, args.divider_config)
        text = render(args.doc.read_text(), tables, args.name)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(text)
    counts = ", ".join(f"{len(lines)} {key}" for key, lines in tables.items())
    unmeasured = [line["row"] for lines in tables.values() for line in lines if NOT_MEASURED in line["corners"]]
    print(f"datasheet: {counts} rows written to {args.doc} from the {args.name}")
    if unmeasured:
        print(f"datasheet: not measured in this run: {', '.join(unmeasured)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
