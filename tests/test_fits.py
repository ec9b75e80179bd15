# ---------------------------------------------------------------------------
# test_fits.py: committed corner fits and the pump trim table
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from patiq import operating
from patiq.loopgain import Loop

FITS = Path(__file__).resolve().parents[1] / "model" / "fits"
CORNERS = ("typical", "slow", "fast")
FIELDS = ("corner", "temperature_c", "vdd_v", "reference_hz", "divide", "vctrl_points_v", "band_frequency_hz",
          "band_tail_code", "vctrl_drift_v_per_k", "tail_amplitude_v", "amp_target_v", "comparator_offset_v", "icp_a", "filter_r_ohm",
          "filter_c1_f", "filter_c2_f", "varactor_pole_hz", "vmid_v", "vlo_v", "vhi_v", "tail_filter_tau_s",
          "bias_settle_s", "amplitude_tau_s", "leak_a", "pfd_reset_s", "pump_gain_v", "pump_gain_ratio", "branch_r_ohm",
          "branch_c_f", "source")


def load(corner):
    return json.loads((FITS / f"{corner}.json").read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_fit_holds_every_field(corner):
    fit = load(corner)
    assert set(fit) == set(FIELDS)
    assert fit["corner"] == corner and "generated" in fit["source"]
    assert len(fit["band_frequency_hz"]) == 16
    assert all(len(row) == len(fit["vctrl_points_v"]) for row in fit["band_frequency_hz"])
    assert len(fit["tail_amplitude_v"]) == 32 and len(fit["amp_target_v"]) == 16 and len(fit["icp_a"]) == 8
    assert all(b > a for a, b in zip(fit["icp_a"], fit["icp_a"][1:]))
    assert fit["vlo_v"] < fit["vmid_v"] < fit["vhi_v"]


def corner_cases(fit):
    """(tail code, lock points) of every band that holds the reference range, at its own trim code."""
    curves = {band: fit["band_frequency_hz"][band] for band in range(16)}
    points = operating.lock_points(curves, fit["vctrl_points_v"])
    return [(fit["band_tail_code"][band], [point for point in points if point[0] == band])
            for band in sorted({point[0] for point in points})]


def loop(fit, code, vctrl, kvco):
    """The fit's loop on the effective pump gain; the varactor node's capacitance stays folded into C2."""
    icp = fit["icp_a"][code] * float(np.interp(vctrl, fit["pump_gain_v"], fit["pump_gain_ratio"]))
    return Loop(icp, kvco, fit["filter_r_ohm"], fit["filter_c1_f"], fit["filter_c2_f"], fit["divide"],
                fit["varactor_pole_hz"], branch_r=fit["branch_r_ohm"], branch_c=fit["branch_c_f"])


def test_trim_table_matches_the_fits():
    cases = []
    for corner in CORNERS:
        fit = load(corner)
        for tail, points in corner_cases(fit):
            cases.append((tail, points, lambda code, vctrl, kvco, fit=fit: loop(fit, code, vctrl, kvco).bandwidth()))
    derived = operating.trim_table(cases)
    assert derived == {group: operating.ICP_BY_STEP[group] for group in derived}
    assert sorted(derived) == [0, 1, 2]


@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_trims_into_one_group(corner):
    groups = {operating.tail_group(tail) for tail, _ in corner_cases(load(corner))}
    assert groups == {{"typical": 1, "slow": 2, "fast": 0}[corner]}


@pytest.mark.parametrize("corner", CORNERS)
def test_trimmed_loop_inside_the_window(corner):
    fit = load(corner)
    for tail, points in corner_cases(fit):
        code = operating.icp_code(tail)
        for band, vctrl, _, kvco in points:
            found = loop(fit, code, vctrl, kvco)
            assert 3.5e6 <= found.bandwidth() <= 7e6 and found.phase_margin() >= 55, (band, vctrl)
            assert math.isfinite(found.peaking_db())
