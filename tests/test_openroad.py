# ---------------------------------------------------------------------------
# test_openroad.py: flow reports, the flow bench and the logic's power
# ---------------------------------------------------------------------------
import os
import stat
import sys
from pathlib import Path

import pytest

from patiq_bench import flow, loop, openroad
from patiq_bench.openroad import FlowError

CASES = Path(__file__).parent / "cases"
TYPICAL = (CASES / "openroad_typical.log").read_text()
FOUR = (CASES / "route_drc_four.rpt").read_text()


def corner_log(setup, hold, power_line=None):
    """The typical log with other slacks, and optionally another Total row."""
    text = TYPICAL.replace("setup_slack_ns = 2.6966", f"setup_slack_ns = {setup}")
    text = text.replace("hold_slack_ns = 0.1560", f"hold_slack_ns = {hold}")
    if power_line is not None:
        text = "\n".join(power_line if line.startswith("Total") else line for line in text.splitlines())
    return text


# ---- figures of one session ----
def test_figures_known_answer():
    figures = openroad.read_figures(TYPICAL)
    assert figures == {"clk_period_ns": 16.0, "fbclk_period_ns": 16.0, "setup_slack_ns": 2.6966,
                       "hold_slack_ns": 0.1560, "antenna_violations": 0.0}


def test_negative_slack_keeps_its_sign():
    figures = openroad.read_figures(corner_log("-0.4210", "-0.0125"))
    assert figures["setup_slack_ns"] == -0.4210 and figures["hold_slack_ns"] == -0.0125


@pytest.mark.parametrize("text", [
    TYPICAL.replace("hold_slack_ns = 0.1560\n", ""),
    TYPICAL.replace("antenna_violations = 0", "antenna_violations = 0\nantenna_violations = 0"),
    TYPICAL.replace("setup_slack_ns = 2.6966", "setup_slack_ns = 2.69.66"),
    TYPICAL.replace("setup_slack_ns = 2.6966", "setup_slack_ns = 1e+30"),
    TYPICAL.replace("antenna_violations = 0", "antenna_violations = 1.5"),
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(FlowError):
        openroad.read_figures(text)


def test_power_known_answer():
    assert openroad.read_power(TYPICAL) == pytest.approx(1.900309e-3, rel=1e-7)


@pytest.mark.parametrize("row", [
    "Total                1.507777e-03 3.921380e-04 3.939114e-07 3.800618e-03 100.0%",
    "Total                1.507777e-03 3.921380e-04 3.939114e-07 1.900309e-03",
    "Total                1.507777e-03 n/a 3.939114e-07 1.900309e-03 100.0%",
])
def test_garbled_power_fails(row):
    with pytest.raises(FlowError):
        openroad.read_power(corner_log("2.6966", "0.1560", power_line=row))


def test_missing_or_repeated_power_fails():
    with pytest.raises(FlowError):
        openroad.read_power(TYPICAL.split("Group")[0])
    with pytest.raises(FlowError):
        openroad.read_power(TYPICAL + TYPICAL)


# ---- detailed-route report ----
def test_route_report_known_answer():
    assert openroad.count_route_violations(FOUR) == 4
    assert openroad.count_route_violations("") == 0
    assert openroad.count_route_violations("\n \n") == 0


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        openroad.count_route_violations("bbox = (107.88, 124.59) - (107.90, 124.88) on Layer Metal2\n")


# ---- worst slack over corners ----
@pytest.mark.parametrize("figures, expected", [
    ({"slow": (1.0, 0.3), "fast": (2.0, 0.1)}, (0.1, "fast", "hold")),
    ({"fast": (2.0, 0.1), "slow": (1.0, 0.3)}, (0.1, "fast", "hold")),
    ({"slow": (0.05, 0.3), "fast": (2.0, 0.1)}, (0.05, "slow", "setup")),
    ({"slow": (1.0, 0.1), "fast": (2.0, 0.3)}, (0.1, "slow", "hold")),
    ({"slow": (1.0, 0.3), "fast": (0.05, 0.1)}, (0.05, "fast", "setup")),
    ({"slow": (-0.2, 0.3), "fast": (2.0, -0.1)}, (-0.2, "slow", "setup")),
])
def test_worst_slack_over_corners(figures, expected):
    values = {corner: {"setup_slack_ns": setup, "hold_slack_ns": hold} for corner, (setup, hold) in figures.items()}
    assert flow.worst(values) == expected


# ---- sessions through a stand-in for openroad ----
@pytest.fixture
def layout(tmp_path, monkeypatch):
    """A final ODB, a platform folder and an openroad that prints the log of the corner
    its Liberty names, from tmp_path/<corner>.log."""
    odb = tmp_path / "6_final.odb"
    odb.write_text("odb")
    home = tmp_path / "flow_home"
    (home / "platforms" / "ihp-sg13g2" / "lib").mkdir(parents=True)
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "openroad"
    fake.write_text("#!/bin/sh\n"
                    'case "$PATIQ_LIBERTY" in\n'
                    f'  *slow*) cat "{tmp_path}/slow.log" ;;\n'
                    f'  *fast*) cat "{tmp_path}/fast.log" ;;\n'
                    f'  *) cat "{tmp_path}/typical.log" ;;\n'
                    "esac\n"
                    f'test ! -f "{tmp_path}/fails"\n')
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    for corner in ("typical", "slow", "fast"):
        (tmp_path / f"{corner}.log").write_text(TYPICAL)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr(openroad, "FINAL_ODB", odb)
    monkeypatch.setattr(flow, "ROUTE_DRC", report)
    return tmp_path


def test_logic_power_known_answer(layout):
    (layout / "slow.log").write_text(corner_log("1.8976", "0.2464", power_line=(
        "Total                1.202302e-03 3.041684e-04 1.746537e-06 1.508217e-03 100.0%")))
    assert openroad.logic_power_mw("typical", layout / "run") == pytest.approx(1.900309, rel=1e-6)
    assert openroad.logic_power_mw("slow", layout / "run") == pytest.approx(1.508217, rel=1e-6)


def test_logic_power_without_the_layout_fails(layout):
    (layout / "6_final.odb").unlink()
    with pytest.raises(FlowError, match="make flow"):
        openroad.logic_power_mw("typical", layout / "run")


def test_logic_power_of_a_stale_layout_fails(layout):
    os.utime(layout / "6_final.odb", (0, 0))
    with pytest.raises(FlowError, match="older than patiq_ctrl.sv"):
        openroad.logic_power_mw("typical", layout / "run")


@pytest.mark.parametrize("spoil", ["exit", "power", "period", "corner"])
def test_logic_power_of_a_failed_session_fails(layout, spoil):
    corner = "typical"
    if spoil == "exit":
        (layout / "fails").write_text("")
    elif spoil == "power":
        (layout / "typical.log").write_text(TYPICAL.split("Group")[0])
    elif spoil == "period":
        (layout / "typical.log").write_text(TYPICAL.replace("clk_period_ns = 16.0000", "clk_period_ns = 8.0000"))
    else:
        corner = "tt"
    with pytest.raises(FlowError):
        openroad.logic_power_mw(corner, layout / "run")


def run_bench(folder, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow", "--folder", str(folder / "bench")])
    assert flow.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_flow_bench_takes_the_worst_corner(layout, monkeypatch, capsys):
    (layout / "slow.log").write_text(corner_log("1.8976", "0.2464"))
    (layout / "fast.log").write_text(corner_log("3.1661", "0.1033"))
    printed = run_bench(layout, monkeypatch, capsys)
    assert printed["setup_slow_ns"] == "1.8976" and printed["hold_slow_ns"] == "0.2464"
    assert printed["setup_fast_ns"] == "3.1661" and printed["hold_fast_ns"] == "0.1033"
    assert printed["worst_slack_ns"] == "0.1033"
    assert printed["violations"] == "0"

    (layout / "fast.log").write_text(corner_log("3.1661", "0.3033"))
    (layout / "5_route_drc.rpt").write_text(FOUR)
    printed = run_bench(layout, monkeypatch, capsys)
    assert printed["worst_slack_ns"] == "0.2464"
    assert printed["violations"] == "4"


def test_flow_bench_adds_antenna_violations(layout, monkeypatch, capsys):
    (layout / "fast.log").write_text(TYPICAL.replace("antenna_violations = 0", "antenna_violations = 3"))
    (layout / "5_route_drc.rpt").write_text(FOUR)
    printed = run_bench(layout, monkeypatch, capsys)
    assert printed["antenna_violations"] == "3" and printed["route_violations"] == "4"
    assert printed["violations"] == "7"


@pytest.mark.parametrize("missing", ["6_final.odb", "5_route_drc.rpt"])
def test_flow_bench_without_the_flow_fails(layout, monkeypatch, missing):
    (layout / missing).unlink()
    monkeypatch.setattr(sys, "argv", ["flow", "--folder", str(layout / "bench")])
    with pytest.raises(FlowError, match="make flow"):
        flow.main()


def test_loop_stops_without_the_layout(layout, monkeypatch):
    for name in ("header.spice", "netlist.spice"):
        (layout / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(layout / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(layout / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(layout))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    (layout / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (layout / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{layout / 'tools'}:{layout}:/usr/bin:/bin")
    (layout / "6_final.odb").unlink()
    with pytest.raises(FlowError, match="make flow"):
        loop.main()
