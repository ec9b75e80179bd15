# ---------------------------------------------------------------------------
# test_fit.py: behavioural fit, load, save and validation
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from patiq.fit import Fit, FitError, load

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "fit_typical.json"


def garble(tmp_path, change):
    data = json.loads(TYPICAL.read_text())
    change(data)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    return path


def test_round_trip(tmp_path):
    fit = load(TYPICAL)
    fit.save(tmp_path / "again.json")
    assert load(tmp_path / "again.json") == fit


def test_band_curve_interpolates_and_clamps():
    fit = load(TYPICAL)
    points, curve = fit.vctrl_points_v, fit.band_frequency_hz[4]
    assert fit.frequency(4, points[3]) == curve[3]
    assert fit.frequency(4, (points[3] + points[4]) / 2) == pytest.approx((curve[3] + curve[4]) / 2)
    assert fit.frequency(4, -1.0) == curve[0]
    assert fit.frequency(4, 5.0) == curve[-1]
    assert fit.frequency(0, 0.575) > fit.frequency(15, 0.575)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("leak_a"),
    lambda d: d.update(extra=1),
    lambda d: d.update(filter_c1_f="27p"),
    lambda d: d.update(filter_r_ohm=-8e3),
    lambda d: d.update(pfd_reset_s=float("nan")),
    lambda d: d.update(divide=32.0),
    lambda d: d.update(corner=""),
    lambda d: d["tail_amplitude_v"].pop(),
    lambda d: d["icp_a"].__setitem__(2, 0),
    lambda d: d["band_frequency_hz"].reverse(),
    lambda d: d["band_frequency_hz"][3].pop(),
    lambda d: d["vctrl_points_v"].reverse(),
    lambda d: d.update(vlo_v=0.6),
], ids=["missing", "unknown", "string", "negative", "nan", "float divide", "empty corner", "short tail",
        "zero icp", "bands upside down", "short band", "points falling", "window order"])
def test_garbled_fit_fails(tmp_path, change):
    with pytest.raises(FitError):
        load(garble(tmp_path, change))


def test_unreadable_fit_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "typical",')
    for path in (broken, tmp_path / "absent.json"):
        with pytest.raises(FitError):
            load(path)


def test_direct_construction_is_validated():
    data = json.loads(TYPICAL.read_text())
    data["amp_target_v"] = data["amp_target_v"][:8]
    with pytest.raises(FitError):
        Fit(**data)


def test_zero_target_reads_high_and_a_negative_one_fails():
    data = json.loads(TYPICAL.read_text())
    data["amp_target_v"] = [0.0] + data["amp_target_v"][1:]
    Fit(**data)
    data["amp_target_v"] = [-0.1] + data["amp_target_v"][1:]
    with pytest.raises(FitError):
        Fit(**data)


def test_band_tail_codes_are_checked():
    data = json.loads(TYPICAL.read_text())
    for codes in (data["band_tail_code"][:15], [32] + data["band_tail_code"][1:], [True] + data["band_tail_code"][1:],
                  [7.0] + data["band_tail_code"][1:], [-1] + data["band_tail_code"][1:]):
        with pytest.raises(FitError):
            Fit(**{**data, "band_tail_code": codes})
