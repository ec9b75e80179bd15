# ---------------------------------------------------------------------------
# test_datasheet.py: datasheet row tables from a small run
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from patiq_bench import datasheet
from patiq_bench.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"
CONFIG = CASES / "signoff" / "case.toml"
RUN = CASES / "run"


def build(run=RUN):
    return datasheet.build(run, CONFIG, root=CASES)


def by_row(tables):
    return {line["row"]: line for lines in tables.values() for line in lines}


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_each_value_lands_in_its_corner_column():
    line = by_row(build())["range_low"]
    assert line["corners"] == ["7.261", "6.982", "7.570"]
    assert line["limit"] == "≤ 7.68"
    assert line["unit"] == "GHz"
    assert by_row(build())["range_high"]["corners"] == ["8.485", "8.144", "8.810"]


def test_limits_render_as_bounds_ranges_and_windows():
    rows = by_row(build())
    assert rows["range_high"]["limit"] == "≥ 8.0"
    assert rows["phase_noise"]["limit"] == "≤ −102"
    assert rows["filter_r"]["limit"] == "6.8 to 9.2"
    assert rows["pfd_zero"]["limit"] == "within ±5"
    assert rows["pfd_zero"]["corners"] == ["+0.39", "−0.22", "+1.01"]
    assert rows["filter_r"]["corners"] == ["8.191", "9.180", "7.314"]
    assert rows["filter_r"]["unit"] == "kΩ"


def test_rows_go_to_their_tables():
    tables = build()
    assert [line["row"] for line in tables["spec"]] == [
        "range_low", "range_high", "phase_noise", "jitter", "quadrature", "power"]
    assert [line["row"] for line in tables["stretch"]] == ["tail_upconversion"]
    assert [line["row"] for line in tables["own"]] == ["pfd_zero", "filter_r", "spare_width"]
    assert tables["stretch"][0]["corners"] == ["7.88", "8.34", "4.68 (missed)"]


def test_one_corner_row_shows_printed_corners_in_parentheses_and_dashes_elsewhere():
    rows = by_row(build())
    assert rows["phase_noise"]["corners"] == ["(−112.8)", "−114.2", "–"]
    assert rows["jitter"]["corners"] == ["0.372", "–", "–"]
    assert rows["jitter"]["unit"] == "ps rms"


def test_mismatch_row_shows_its_worst_sample_at_typical_alone():
    line = by_row(build())["quadrature"]
    assert line["corners"] == ["10.74 (missed)", "–", "–"]
    assert line["limit"] == "≤ 3.0"


def test_row_without_value_is_not_measured():
    line = by_row(build())["power"]
    assert line["corners"] == ["not measured", "(15.07)", "–"]


def test_source_follows_the_bench_and_its_cells():
    rows = by_row(build())
    assert rows["range_low"]["source"] == "schematic, divider extracted"
    assert rows["phase_noise"]["source"] == "estimate, divider extracted"
    assert rows["jitter"]["source"] == "estimate (model), divider extracted"
    assert rows["quadrature"]["source"] == "schematic, divider extracted"
    assert rows["pfd_zero"]["source"] == "schematic"
    assert rows["pfd_zero"]["bench"] == "``tspc``"


def test_behavioural_run_holds_no_extracted_divider():
    config = {"drawn": False, "benches": {"loop": {"cells": {"cml_div2", "pfd"}}}, "extracted": {"cml_div2"}}
    words = {"source": {"loop.hold_error_ps": "schematic, behavioural oscillator and dividers"}}
    assert datasheet.source({"figure": "loop.hold_error_ps"}, config, words) == \
        "schematic, behavioural oscillator and dividers"
    assert datasheet.source({"figure": "loop.power_mw"}, config, words) == "schematic, divider extracted"


def test_row_without_wording_takes_its_about_less_the_bench_note():
    line = by_row(build())["spare_width"]
    assert line["parameter"] == "Narrowest pulse that the detector flags, worse side"
    assert line["corners"] == ["664.2", "855.2", "534.2"]


# ---------------------------------------------------------------------------
# Inputs that must stop the generator
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "range_low,typical,7.26",
    "range_low,typical,seven,GHz,schematic",
    "range_low,typical,nan,GHz,schematic",
    "range_low,nominal,7.26,GHz,schematic",
    "range low,typical,7.26,GHz,schematic",
    "range_low,typical,7.26,GHz,schematic,extra",
])
def test_garbled_line_fails(run_copy, line):
    values = run_copy / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(DatasheetError):
        build(run_copy)


def test_wrong_header_fails(run_copy):
    values = run_copy / "spec" / "values.csv"
    values.write_text(values.read_text().replace("row,where,value", "row,corner,value", 1))
    with pytest.raises(DatasheetError, match="header"):
        build(run_copy)


def test_missing_values_fail(run_copy):
    (run_copy / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv"):
        build(run_copy)


def test_unit_other_than_the_rows_fails(run_copy):
    values = run_copy / "spec" / "values.csv"
    values.write_text(values.read_text().replace("range_low,slow,6.9823,GHz", "range_low,slow,6.9823,MHz"))
    with pytest.raises(DatasheetError, match="range_low"):
        build(run_copy)


def test_row_that_no_configuration_defines_fails(run_copy):
    values = run_copy / "spec" / "values.csv"
    values.write_text(values.read_text() + "old_row,typical,1.0,ps,schematic\n")
    with pytest.raises(DatasheetError, match="old_row"):
        build(run_copy)


def test_report_that_disagrees_fails(run_copy):
    path = run_copy / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"][0]["status"] = "fail"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="range_low"):
        build(run_copy)


def test_report_with_other_limits_fails(run_copy):
    path = run_copy / "report.json"
    path.write_text(path.read_text().replace("(at most 7.68)", "(at most 7.7)"))
    with pytest.raises(DatasheetError, match="judged against"):
        build(run_copy)


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

DOCUMENT = """Intro.

.. rows run begin
.. rows run end

The binding rows are given in the following table.

.. spec rows table begin
.. spec rows table end

Stretch rows are given in the following table.

.. stretch rows table begin
old text
.. stretch rows table end

Own rows are given in the following table.

.. own rows table begin
.. own rows table end

After.
"""


def test_tables_are_written_between_markers_only():
    text = datasheet.render(DOCUMENT, build(), "CI run of commit 0000000")
    assert text.startswith("Intro.\n\n.. rows run begin\n")
    assert "The binding rows are given in the following table.\n\n.. spec rows table begin" in text
    assert "old text" not in text
    assert text.endswith(".. own rows table end\n\nAfter.\n")
    assert "from the CI run of commit 0000000." in text
    assert "   * - range_low\n" in text
    assert "     - 7.261\n     - 6.982\n     - 7.570\n" in text
    assert "     - ``tspc``, schematic\n" in text
    assert datasheet.render(text, build(), "CI run of commit 0000000") == text


def test_missing_marker_fails():
    with pytest.raises(DatasheetError, match="own rows table"):
        datasheet.render(DOCUMENT.replace(".. own rows table end\n", ""), build(), "run")


def test_command_line_writes_the_document(tmp_path, monkeypatch):
    document = tmp_path / "datasheet.rst"
    document.write_text(DOCUMENT)
    monkeypatch.chdir(CASES)
    assert datasheet.main([str(RUN), "--run", "CI run of commit 0000000", "--config", str(CONFIG),
                           "--doc", str(document)]) == 0
    assert "   * - tail_upconversion\n" in document.read_text()
