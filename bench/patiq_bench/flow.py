# ---------------------------------------------------------------------------
# flow.py: routed patiq_ctrl timed at the slow and fast corners
# ---------------------------------------------------------------------------
"""Bench `flow`: routing and antenna violations and the worst slack of the stock flow's
final ODB, with the slow and the fast Liberty each loaded alone and the 5 % derate."""

import argparse
import os
from pathlib import Path

from .openroad import ROUTE_DRC, corner_session, count_route_violations, final_odb, flow_output
from .spice import ROOT, command

CORNERS = ("slow", "fast")


def worst(figures):
    """(worst slack in ns, the corner and check that set it) over every corner's setup and hold."""
    slacks = {(corner, check): values[f"{check}_slack_ns"]
              for corner, values in figures.items() for check in ("setup", "hold")}
    corner, check = min(slacks, key=slacks.get)
    return slacks[(corner, check)], corner, check


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow_bench")))
    args = parser.parse_args()
    folder = Path(args.folder).resolve()

    final_odb()
    route = count_route_violations(flow_output(ROUTE_DRC).read_text(errors="replace"))

    figures = {corner: corner_session(corner, folder) for corner in CORNERS}
    antennas = max(int(values["antenna_violations"]) for values in figures.values())
    slack, corner, check = worst(figures)

    for corner_name, values in figures.items():
        print(f"setup_{corner_name}_ns = {values['setup_slack_ns']:.4f}")
        print(f"hold_{corner_name}_ns = {values['hold_slack_ns']:.4f}")
        print(f"power_{corner_name}_mw = {values['power_w'] * 1e3:.4f}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {route + antennas}")
    print(f"* flow: worst slack is {check} at {corner}")
    print(f"worst_slack_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    command("flow", main)
