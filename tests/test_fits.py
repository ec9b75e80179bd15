# ---------------------------------------------------------------------------
# test_fits.py: committed corner fits and the pump trim table
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from patiq import operating
from patiq.loopgain import Loop

FITS = Path(__file__).resolve().parents[1] / "model" / "fits"
CORNERS = ("typical", "slow", "fast")
FIELDS = ("corner", "temperature_c", "vdd_v", "reference_hz", "divide", "vctrl_points_v", "band_frequency_hz",
          "vctrl_drift_v_per_k", "tail_amplitude_v", "amp_target_v", "comparator_offset_v", "icp_a", "filter_r_ohm",
          "filter_c1_f", "filter_c2_f", "varactor_pole_hz", "vmid_v", "vlo_v", "vhi_v", "tail_filter_tau_s",
          "bias_settle_s", "amplitude_tau_s", "leak_a", "pfd_reset_s", "source")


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


def test_trim_table_matches_the_fits():
    cases = []
    for corner in CORNERS:
        fit = load(corner)
        curves = {band: fit["band_frequency_hz"][band] for band in range(16)}
        points = [entry for entry in operating.lock_points(curves, fit["vctrl_points_v"])
                  if fit["vlo_v"] <= entry[1] <= fit["vhi_v"]]

        def bandwidth(code, kvco, fit=fit):
            return Loop(fit["icp_a"][code], kvco, fit["filter_r_ohm"], fit["filter_c1_f"], fit["filter_c2_f"],
                        fit["divide"], fit["varactor_pole_hz"]).bandwidth()
        cases.append((points, bandwidth))
    derived = operating.trim_table(cases)
    assert {band: operating.ICP_TABLE[band] for band in derived} == derived


@pytest.mark.parametrize("corner", CORNERS)
def test_trimmed_loop_inside_the_window_in_track(corner):
    fit = load(corner)
    curves = {band: fit["band_frequency_hz"][band] for band in range(16)}
    for band, vctrl, _, kvco in operating.lock_points(curves, fit["vctrl_points_v"]):
        if not fit["vlo_v"] <= vctrl <= fit["vhi_v"]:
            continue
        loop = Loop(fit["icp_a"][operating.icp_code(band)], kvco, fit["filter_r_ohm"], fit["filter_c1_f"],
                    fit["filter_c2_f"], fit["divide"], fit["varactor_pole_hz"])
        assert 3.5e6 <= loop.bandwidth() <= 7e6 and loop.phase_margin() >= 55, (band, vctrl)
        assert math.isfinite(loop.peaking_db())
