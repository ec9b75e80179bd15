# ---------------------------------------------------------------------------
# test_crossings.py: crossing runs read into the blocks table
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from patiq_bench import crossings
from patiq_bench.crossings import CrossingError

CASES = Path(__file__).parent / "cases" / "crossings"


def rows_of(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("   * - ")]
    return [" | ".join(line.strip(" *-") for line in lines[start:start + 5]) for start in starts[1:]]


# ---------------------------------------------------------------------------
# Known runs
# ---------------------------------------------------------------------------

def test_missed_row_is_a_failure_with_its_worst_value():
    run = crossings.read_run(CASES / "bias" / "fast_hot.json")
    assert [row["row"] for row in run["rows"]] == ["vmid_centre", "window_symmetry"]
    assert run["rows"][0]["value"] == pytest.approx(8.272337, abs=0)
    assert run["rows"][0]["where"] == "fast_hot vdd=1.26"
    assert not run["rows"][0]["met"] and run["rows"][1]["met"]
    assert run["figures"]["fast_hot vdd=1.14"]["vmid_error_mv"] == pytest.approx(5.8562, abs=0)

    row, = rows_of(crossings.table([run]))
    assert row == ("``bias`` | fast_hot | vmid_centre (vdd=1.26) 8.272 mV (missed); "
                   "window_symmetry (vdd=1.26) 8.87e-05 mV | "
                   "fails: missed vmid_centre | "
                   "2026-12-23 00:49, 71976af, 8 s")


def test_rows_met():
    run = crossings.read_run(CASES / "bias" / "slow_cold.json")
    row, = rows_of(crossings.table([run]))
    assert "vmid_centre (vdd=1.26) -2.216 mV;" in row
    assert "window_symmetry (vdd=1.14) 8.601e-05 mV" in row
    assert "| rows met |" in row


def test_figures_in_the_chosen_order_where_no_row_ran():
    run = crossings.read_run(CASES / "comp" / "slow_cold.json")
    assert run["rows"] == [] and run["problems"] == []
    row, = rows_of(crossings.table([run]))
    assert row == ("``comp`` | slow_cold | offset_lo_mv 0.001365; offset_mid_mv 0.00988; "
                   "offset_hi_mv -0.004945; decision_ns 7.705 | figures only | "
                   "2026-12-23 00:47, 71976af, 44 s")


def test_order_follows_the_runs():
    first = crossings.read_run(CASES / "bias" / "slow_cold.json")
    second = crossings.read_run(CASES / "bias" / "fast_hot.json")
    assert [row.split(" | ")[1] for row in rows_of(crossings.table([first, second]))] == ["slow_cold", "fast_hot"]
    assert [row.split(" | ")[1] for row in rows_of(crossings.table([second, first]))] == ["fast_hot", "slow_cold"]


# ---------------------------------------------------------------------------
# Runs that must fail
# ---------------------------------------------------------------------------

def test_crash_shows_as_failure_with_its_message():
    run = crossings.read_run(CASES / "div2" / "slow_bcs.json")
    row, = rows_of(crossings.table([run]))
    assert ("| none | fails: the measure fb1, fb2 found nothing, and other "
            "figures rest on it; no figure printed |") in row


def test_exit_alone_shows_as_failure(tmp_path):
    record = json.loads((CASES / "bias" / "slow_cold.json").read_text())
    record["exit"] = 2
    (tmp_path / "slow_cold.json").write_text(json.dumps(record))
    shutil.copy(CASES / "bias" / "slow_cold.log", tmp_path / "slow_cold.log")
    assert crossings.read_run(tmp_path / "slow_cold.json")["problems"] == ["signoff sim exit 2"]


def test_silent_bench_shows_as_failure():
    run = crossings.read_run(CASES / "div2" / "fast_hot.json")
    assert run["problems"] == ["no figure printed"]


def test_row_without_number_is_missed():
    figures, rows, messages = crossings.parse_log("row bandgap_start, failed on the schematic: no value at slow_bcs\n")
    assert rows[0]["value"] is None and not rows[0]["met"]


def test_repeated_figure_keeps_its_range():
    figures, rows, messages = crossings.parse_log("cp slow_cold: icp_ua=241.55, unity_hz=3.2481e+06..5.2162e+06\n")
    assert figures["slow_cold"] == {"icp_ua": 241.55, "unity_hz": (3.2481e6, 5.2162e6)}
    assert crossings.number(figures["slow_cold"]["unity_hz"]) == "3.248e+06..5.216e+06"


def test_long_line_cut_short_keeps_its_figures():
    figures, rows, messages = crossings.parse_log("pfd fast_hot: reset_ps=134.53, ir0=1.2564e-08 and 26 more\n")
    assert figures["fast_hot"] == {"reset_ps": 134.53, "ir0": 1.2564e-08} and messages == []


def test_garbled_figure_fails():
    with pytest.raises(CrossingError):
        crossings.parse_log("bandgap slow_cold: vbg_v=0.59728, start_us=nan\n")
    with pytest.raises(CrossingError):
        crossings.parse_log("cp slow_cold: unity_hz=3.2e6..\n")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "bias.json").write_text('{"bench": "bias", "crossing": ')
    (tmp_path / "bias.log").write_text("")
    with pytest.raises(CrossingError):
        crossings.read_run(tmp_path / "bias.json")


def test_record_without_date_fails(tmp_path):
    record = json.loads((CASES / "bias" / "slow_cold.json").read_text())
    del record["date"]
    (tmp_path / "slow_cold.json").write_text(json.dumps(record))
    shutil.copy(CASES / "bias" / "slow_cold.log", tmp_path / "slow_cold.log")
    with pytest.raises(CrossingError):
        crossings.read_run(tmp_path / "slow_cold.json")


def test_missing_log_fails(tmp_path):
    shutil.copy(CASES / "bias" / "slow_cold.json", tmp_path / "slow_cold.json")
    with pytest.raises(CrossingError):
        crossings.read_run(tmp_path / "slow_cold.json")


def test_bench_not_run_shows_as_failure(tmp_path):
    shutil.copytree(CASES / "bias", tmp_path / "bias")
    runs = crossings.collect(tmp_path, ["bias", "lf"], ["slow_cold", "fast_hot"])
    assert [run["problems"] for run in runs[2:]] == [["not run"], ["not run"]]
    assert rows_of(crossings.table(runs[2:3])) == ["``lf`` | slow_cold | none | fails: not run | none"]


def test_log_without_record_fails(tmp_path):
    (tmp_path / "lf").mkdir()
    shutil.copy(CASES / "bias" / "slow_cold.log", tmp_path / "lf" / "slow_cold.log")
    with pytest.raises(CrossingError):
        crossings.collect(tmp_path, ["lf"], ["slow_cold"])


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def test_table_replaces_only_between_markers(tmp_path):
    document = tmp_path / "blocks.rst"
    document.write_text(f"before\n\n{crossings.BEGIN}\nstale table\n{crossings.END}\n\nafter\n")
    crossings.write_table(document, [crossings.read_run(CASES / "bias" / "slow_cold.json")])
    text = document.read_text()
    assert text.startswith("before\n\n") and text.endswith("\n\nafter\n")
    assert "stale table" not in text and "generated by bench/patiq_bench/crossings.py" in text


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "blocks.rst"
    document.write_text("no table here\n")
    with pytest.raises(CrossingError):
        crossings.write_table(document, [])
