# ---------------------------------------------------------------------------
# openroad.py: OpenROAD runs on the logic's routed layout
# ---------------------------------------------------------------------------
"""Times and powers patiq_ctrl's final ODB from the stock flow, one Liberty corner a
session, and reads the flow's detailed-route report."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .spice import ROOT

FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "patiq_ctrl" / "base"
FLOW_REPORTS = ROOT / "build" / "flow" / "reports" / "ihp-sg13g2" / "patiq_ctrl" / "base"
FINAL_ODB = FLOW_RESULTS / "6_final.odb"
ROUTE_DRC = FLOW_REPORTS / "5_route_drc.rpt"
SDC = ROOT / "flow" / "patiq_ctrl.sdc"
FLOW_INPUTS = (ROOT / "rtl" / "patiq_ctrl.sv", *sorted((ROOT / "flow").glob("*")))
SCRIPT = Path(__file__).with_name("flow.tcl")

# Liberty nearest each corner of the specification
LIBERTY = {
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow":    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast":    "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

CLOCK_PERIOD_NS = 16.0
FIGURES = ("clk_period_ns", "fbclk_period_ns", "setup_slack_ns", "hold_slack_ns", "antenna_violations")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([a-z_]+)\s*=\s*(\S*)\s*$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
LONGEST_SLACK_NS = 1e3


class FlowError(RuntimeError):
    pass


# ---- report parsers ----
def read_figures(text):
    """{name: value} of the script's 'name = number' lines; each of FIGURES exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise FlowError(f"{match[1]} printed twice")
        if not re.fullmatch(NUMBER, match[2]):
            raise FlowError(f"{match[1]} is not a number: {match[2]!r}")
        found[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FlowError(f"OpenROAD printed no {', '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        # an unconstrained design reports an infinite slack
        if abs(found[name]) >= LONGEST_SLACK_NS:
            raise FlowError(f"{name} = {found[name]:g}: no constrained path")
    if found["antenna_violations"] < 0 or found["antenna_violations"] != int(found["antenna_violations"]):
        raise FlowError(f"antenna_violations = {found['antenna_violations']:g} is no count")
    return found


def read_power(text):
    """Total power in W from the Total row of report_power, which must appear once."""
    rows = [POWER_TOTAL.match(line.strip()) for line in text.splitlines() if re.match(r"\s*Total\s+[-+.\d]", line)]
    if len(rows) != 1 or rows[0] is None:
        raise FlowError(f"report_power gave {len(rows)} Total rows, not one readable row")
    internal, switching, leakage, total = (float(value) for value in rows[0].groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"report_power's total {total:g} W is not the sum of its parts")
    return total


def count_route_violations(text):
    """Violations in a detailed-route DRC report; an empty report is a clean route."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0:
        raise FlowError("the detailed-route report holds text but no violation entry")
    return count


# ---- OpenROAD sessions ----
def platform_folder():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    folder = Path(home) / "platforms" / "ihp-sg13g2"
    if not folder.is_dir():
        raise FlowError(f"{folder} is missing")
    return folder


def flow_output(path):
    """A file that make flow writes; a missing one stops the run."""
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing: run make flow")
    return Path(path)


def final_odb():
    """The final ODB, which must be newer than the RTL and every file of flow/."""
    odb = flow_output(FINAL_ODB)
    newer = [path.name for path in FLOW_INPUTS if path.stat().st_mtime > odb.stat().st_mtime]
    if newer:
        raise FlowError(f"{odb} is older than {', '.join(newer)}: run make flow")
    return odb


def corner_session(corner, folder):
    """Slack, antennas and power of the final ODB with one corner's Liberty loaded alone."""
    if corner not in LIBERTY:
        raise FlowError(f"no Liberty for the corner {corner!r}")
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not on PATH")
    odb = final_odb()
    platform = platform_folder()
    # OpenROAD runs inside the folder, so every path handed to it is absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ,
                       PATIQ_ODB=str(odb),
                       PATIQ_LIBERTY=str(platform / "lib" / LIBERTY[corner]),
                       PATIQ_SDC=str(SDC),
                       PATIQ_RCX_RULES=str(platform / "rcx_patterns.rules"),
                       PATIQ_SPEF=str(folder / f"patiq_ctrl_{corner}.spef"))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = folder / f"openroad_{corner}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\[ERROR", done.stdout + done.stderr, re.MULTILINE):
        raise FlowError(f"OpenROAD failed at {corner} (exit code {done.returncode}); see {log}")
    figures = read_figures(done.stdout)
    for clock in ("clk", "fbclk"):
        if abs(figures[f"{clock}_period_ns"] - CLOCK_PERIOD_NS) > 1e-6:
            raise FlowError(f"{clock} has a period of {figures[f'{clock}_period_ns']:g} ns, not {CLOCK_PERIOD_NS:g}")
    figures["power_w"] = read_power(done.stdout)
    return figures


def corner_from_environment():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in LIBERTY:
        raise FlowError(f"SIGNOFF_CORNER is {corner!r}, not one of {', '.join(LIBERTY)}")
    return corner


def logic_power_mw(corner, folder):
    """patiq_ctrl's total power at 62.5 MHz from its routed netlist, OpenSTA's default activity."""
    return corner_session(corner, folder)["power_w"] * 1e3
