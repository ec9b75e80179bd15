# ---------------------------------------------------------------------------
# test_verdict.py: missed rows against the pending list
# ---------------------------------------------------------------------------
import sys

import pytest

from patiq_bench import verdict

PENDING = """# Rows of the specification not met yet
patiq:spec:model_agreement   attempt 2: the enable transient is not in the model
patiq:spec:pfd_*             reset pulse too wide
flow                         the flow script is not written
"""

SUMMARY = "loop typical: hold_error_ps=6.16, power_mw=14.93, step_mismatch_pct=31.4"
MET = "row lock_typical, met on the schematic: 6.16 ps (at most 10) at typical"
MISSED = "row model_agreement, missed on the schematic: 31.4 % (at most 20) at typical"
OTHER = "row power, missed on the schematic: 40.1 mW (at most 36) at typical"


def test_pending_keys_are_read():
    found = verdict.pending_rows(PENDING)
    assert set(found) == {"model_agreement", "pfd_*"}
    assert found["model_agreement"].startswith("attempt 2")


def test_a_pending_miss_passes():
    lines, failed = verdict.judge("\n".join([SUMMARY, MET, MISSED]), verdict.pending_rows(PENDING))
    assert not failed
    assert lines == ["row model_agreement missed, pending: 31.4 % (at most 20) at typical"]


def test_an_unpending_miss_fails_in_either_order():
    for order in ([MISSED, OTHER], [OTHER, MISSED]):
        lines, failed = verdict.judge("\n".join([SUMMARY, MET, *order]), verdict.pending_rows(PENDING))
        assert failed
        assert "row power missed and not pending: 40.1 mW (at most 36) at typical" in lines


def test_a_pattern_key_covers_its_rows():
    log = "row pfd_reset, missed on the schematic: 159 ps (at least 80, at most 150) at typical"
    assert not verdict.judge(log, verdict.pending_rows(PENDING))[1]


def test_a_stretch_miss_passes():
    assert not verdict.judge(OTHER, {}, stretch={"power"})[1]


def test_a_failed_run_fails():
    log = "\n".join(["loop typical: loop exited with 1: the model does not settle; see build/x/command.log",
                     "row lock_typical, not measured: loop exited with 1",
                     "row model_agreement, not measured: loop exited with 1"])
    lines, failed = verdict.judge(log, verdict.pending_rows(PENDING))
    assert failed
    assert lines[0].startswith("run failed")


def test_a_log_with_no_rows_fails():
    assert verdict.judge("SIGNOFF ERROR: there is no bench nokit", {})[1]
    assert verdict.judge("", {})[1]


def test_a_missing_log_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["verdict", str(tmp_path / "none.log")])
    assert verdict.main() == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


@pytest.mark.parametrize("text", ["[[spec]\nname =", "spec = 3\n"])
def test_garbled_limits_fail(tmp_path, monkeypatch, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    log = tmp_path / "sim.log"
    log.write_text(MET)
    monkeypatch.setattr(sys, "argv", ["verdict", str(log), "--limits", str(limits)])
    assert verdict.main() == 1
