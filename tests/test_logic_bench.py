# ---------------------------------------------------------------------------
# test_logic_bench.py: timed cold start and a bench that cannot run
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from patiq import operating
from patiq.fit import load
from patiq_bench.blocks import cold_start
from patiq_bench.logic import SimulationError, main, reset_test


def test_cold_start_at_the_typical_test_fit(tmp_path):
    fit = load(Path(__file__).parent / "cases" / "fit_typical.json")
    result = cold_start(fit, tmp_path)
    # the logic's trim lands where the benches' trim rule does on the same swings
    target = fit.amp_target_v[operating.DEFAULT_AMP_CODE] + fit.comparator_offset_v
    assert result["tail"] == operating.trim_code(fit.tail_amplitude_v, target)
    assert 30e-6 < result["lock_s"] < 35e-6
    assert result["settled_s"] is not None and result["settled_s"] < result["lock_s"] + 2e-6
    assert result["band"] == 4 and not result["lol"]


def test_reset_test_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        reset_test(tmp_path)
    monkeypatch.setattr("sys.argv", ["logic", "--folder", str(tmp_path / "bench")])
    assert main() == 1
