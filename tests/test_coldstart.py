# ---------------------------------------------------------------------------
# test_coldstart.py: timed cold start of the RTL around the plant
# ---------------------------------------------------------------------------
from pathlib import Path

from patiq.fit import load
from patiq_bench.logic import cold_start


def test_cold_start_at_the_typical_test_fit(tmp_path):
    result = cold_start(load(Path(__file__).parent / "cases" / "fit_typical.json"), tmp_path)
    assert 30e-6 < result["lock_s"] < 35e-6
    assert result["settled_s"] is not None and result["settled_s"] < result["lock_s"] + 2e-6
    assert result["band"] == 4 and not result["lol"]
