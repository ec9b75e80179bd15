# ---------------------------------------------------------------------------
# test_tuning.py: tuning measurement on synthetic waveforms and curves
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from patiq import tuning
from patiq.waveform import MeasurementError
from patiq_bench import blocks
from patiq_bench import tuning as tuning_runs
from patiq_bench.tuning import vctrl_points

VDD = 1.2
VMID = blocks.VMID
POINTS = vctrl_points()


def linear_curves(top=8.5e9, step=80e6, slope=400e6, bands=16, steps=None, slopes=None):
    """f = top - (sum of steps above the band) + slope * (vctrl - vmid)."""
    steps = np.full(bands - 1, step) if steps is None else np.asarray(steps, float)
    slopes = np.full(bands, slope) if slopes is None else np.asarray(slopes, float)
    centres = top - np.concatenate([[0.0], np.cumsum(steps)])
    return {band: list(centre + gain * (POINTS - VMID)) for band, (centre, gain) in enumerate(zip(centres, slopes))}


# ---- waveform ----
def test_tone_frequency_and_amplitude():
    time = np.arange(0, 3.6e-9, 2e-12)
    signal = 0.45 * np.sin(2 * math.pi * 7.9e9 * time + 0.3)
    found = tuning.measure_tone(time, signal, 2e-9)
    assert found.frequency == pytest.approx(7.9e9, rel=2e-4)
    assert found.amplitude == pytest.approx(0.45, rel=1e-3)


def test_tone_ignores_the_start_up():
    time = np.arange(0, 4e-9, 2e-12)
    frequency = np.where(time < 2e-9, 6e9, 8e9)
    phase = 2 * math.pi * np.cumsum(frequency) * 2e-12
    found = tuning.measure_tone(time, np.sin(phase), 2.05e-9)
    assert found.frequency == pytest.approx(8e9, rel=1e-3)


def test_tone_dead_tank_fails():
    time = np.arange(0, 3.6e-9, 2e-12)
    with pytest.raises(MeasurementError, match="does not oscillate"):
        tuning.measure_tone(time, 0.01 * np.sin(2 * math.pi * 8e9 * time), 2e-9)


@pytest.mark.parametrize("time, signal", [
    (np.arange(0, 1e-9, 1e-12), np.zeros(10)),
    (np.arange(0, 3e-9, 1e-12), np.full(3000, np.nan)),
    (np.arange(0, 3e-9, 1e-12)[::-1], np.sin(np.arange(3000))),
    ([], []),
])
def test_tone_garbled_waveform_fails(time, signal):
    with pytest.raises(MeasurementError):
        tuning.measure_tone(time, signal, 1e-9)


# ---- codes and points ----
def test_code_sources_bit_order():
    lines = blocks.code_sources("band", 5, 4, VDD)
    assert lines == ["vband0 band0 0 1.2", "vband1 band1 0 0", "vband2 band2 0 1.2", "vband3 band3 0 0"]
    with pytest.raises(ValueError):
        blocks.code_sources("band", 16, 4, VDD)


def test_deck_port_order():
    body = blocks.tank_body(VDD, 3, 0.5, 14, 3e-9)
    assert "xvco outp outn vctrl band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 en settle ibias vddt 0 vco" in body
    assert "vsettle settle 0 0" in body
    assert ".temp" not in body


def test_deck_temperature_comes_last():
    body = blocks.tank_body(VDD, 3, 0.5, 14, 3e-9, temperature=-40)
    assert body.splitlines()[-1] == ".temp -40"


def test_vctrl_points_straddle_vmid():
    assert POINTS == pytest.approx([0.35, 0.525, 0.625, 0.80])


# ---- figures ----
def test_figures_of_linear_bands():
    result = tuning.figures(linear_curves(), POINTS, VMID)
    coverage = 400e6 * 0.45 / 80e6
    assert result["coverage_min_steps"] == pytest.approx(coverage)
    assert result["overlap_min_steps"] == pytest.approx(coverage - 1)
    assert result["kvco_band07_mhz_v"] == pytest.approx(400.0)
    assert result["f_high_ghz"] == pytest.approx((8.5e9 + 400e6 * 0.225) / 1e9)
    assert result["f_low_ghz"] == pytest.approx((8.5e9 - 15 * 80e6 - 400e6 * 0.225) / 1e9)


def test_falling_tuning_gives_negative_kvco():
    curves = {band: row[::-1] for band, row in linear_curves().items()}
    assert tuning.figures(curves, POINTS, VMID)["kvco_band00_mhz_v"] == pytest.approx(-400.0)


@pytest.mark.parametrize("wide_first", [True, False])
def test_least_overlap_in_either_order(wide_first):
    steps = np.full(15, 80e6)
    narrow = 1 if wide_first else 13
    steps[narrow] = 120e6
    result = tuning.figures(linear_curves(steps=steps), POINTS, VMID)
    assert result["overlap_min_band"] == narrow
    assert result["overlap_min_steps"] == pytest.approx(400e6 * 0.45 / 120e6 - 1)


@pytest.mark.parametrize("weak", [0, 15])
def test_least_coverage_at_either_end(weak):
    slopes = np.full(16, 400e6)
    slopes[weak] = 200e6
    result = tuning.figures(linear_curves(slopes=slopes), POINTS, VMID)
    assert result["coverage_min_band"] == weak
    assert result["coverage_min_steps"] == pytest.approx(200e6 * 0.45 / 80e6)


def test_bank_bits_swapped_read_as_gaps():
    # bits 1 and 2 wired to each other's switch: code 2 takes 4 units, code 4 takes 2
    units = [(code & 1) + 4 * (code >> 1 & 1) + 2 * (code >> 2 & 1) + 8 * (code >> 3 & 1) for code in range(16)]
    curves = {code: list(8.5e9 - 80e6 * unit + 400e6 * (POINTS - VMID)) for code, unit in enumerate(units)}
    result = tuning.figures(curves, POINTS, VMID)
    assert result["overlap_min_steps"] == pytest.approx((180e6 - 240e6) / 240e6)
    assert result["overlap_min_band"] == 1
    assert result["coverage_min_steps"] == pytest.approx(180e6 / 160e6)
    assert result["step_min_mhz"] == pytest.approx(-240.0)


def test_reversed_pair_keeps_its_neighbours_apart():
    curves = linear_curves()
    curves[4], curves[5] = curves[5], curves[4]
    result = tuning.figures(curves, POINTS, VMID)
    assert result["overlap_min_band"] == 3
    assert result["overlap_min_steps"] == pytest.approx((180e6 - 160e6) / 160e6)


@pytest.mark.parametrize("centres", [(8.24e9, 8.0e9), (8.0e9, 8.24e9)])
def test_gap_between_two_codes_in_either_order(centres):
    curves = {band: list(centre + 400e6 * (POINTS - VMID)) for band, centre in enumerate(centres)}
    result = tuning.figures(curves, POINTS, VMID)
    assert result["overlap_min_steps"] == pytest.approx((180e6 - 240e6) / 240e6)
    assert result["coverage_min_steps"] == pytest.approx(180e6 / 240e6)


def test_equal_adjacent_bands_fail():
    curves = linear_curves()
    curves[6] = list(curves[5])
    with pytest.raises(ValueError, match="band 6 lies on band 5"):
        tuning.figures(curves, POINTS, VMID)


@pytest.mark.parametrize("damage", ["nan", "short", "one band"])
def test_garbled_curves_fail(damage):
    curves = linear_curves()
    if damage == "nan":
        curves[3][2] = float("nan")
    elif damage == "short":
        curves[3] = curves[3][:3]
    else:
        curves = {0: curves[0]}
    with pytest.raises(ValueError):
        tuning.figures(curves, POINTS, VMID)


# ---- locating a target ----
def test_locate_prefers_the_band_nearest_vmid():
    curves = linear_curves()
    band, vctrl = tuning.locate(curves, POINTS, 8.5e9 - 3 * 80e6 + 20e6, VMID)
    assert band == 3
    assert vctrl == pytest.approx(VMID + 20e6 / 400e6)


def test_locate_out_of_reach_fails():
    with pytest.raises(ValueError, match="no band"):
        tuning.locate(linear_curves(), POINTS, 9.5e9, VMID)


@pytest.mark.parametrize("target, band", [(8.5e9 - 5 * 80e6 - 30e6, 5), (8.5e9 - 5 * 80e6 - 50e6, 6),
                                          (9e9, 0), (7e9, 15)])
def test_nearest_band_by_bisection(target, band):
    asked = []

    def at(code):
        asked.append(code)
        return 8.5e9 - 80e6 * code

    assert tuning.nearest_band(at, target) == band
    assert len(set(asked)) <= 6


# ---- locked vctrl against temperature ----
class Tone:
    def __init__(self, frequency):
        self.frequency = frequency


def fake_tank(monkeypatch, slope=400e6, shift=-0.4e6, flat=False):
    """f = 7.8 GHz + slope * (vctrl - vmid) + shift per kelvin above 27 C, less 80 MHz a band."""
    def tone(session, band, vctrl, tail, temperature=None):
        gain = 0.0 if flat else slope
        return Tone(7.8e9 - 80e6 * band + gain * (vctrl - VMID) + shift * ((temperature or 27) - 27))
    monkeypatch.setattr(tuning_runs, "tone", tone)


def test_lock_vctrl_finds_the_known_voltage(monkeypatch):
    fake_tank(monkeypatch)
    target = 7.8e9 - 80e6 * 8 + 12e6
    assert tuning_runs.lock_vctrl(None, 8, target, 9, 27) == pytest.approx(VMID + 12e6 / 400e6, abs=1e-5)


def test_drift_has_the_sign_and_size_of_the_shift(monkeypatch):
    # 165 K at -0.4 MHz/K is -66 MHz, which 400 MHz/V takes back with +165 mV when heated
    fake_tank(monkeypatch)
    drift = tuning_runs.temperature_drift(None, {8: 9}, bands=(8,))
    assert drift[8, -40.0, 125.0] == pytest.approx(0.165, abs=1e-4)
    assert drift[8, 125.0, -40.0] == pytest.approx(-0.165, abs=1e-4)


def test_flat_band_fails(monkeypatch):
    fake_tank(monkeypatch, flat=True)
    with pytest.raises(ValueError, match="does not move"):
        tuning_runs.lock_vctrl(None, 8, 7.2e9, 9, 125)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_drift_either_order(order):
    drift = dict(list({(0, -40.0, 125.0): 0.021, (8, -40.0, 125.0): -0.047, (15, 125.0, -40.0): 0.039}.items())[::order])
    assert tuning_runs.worst_drift(drift) == ((8, -40.0, 125.0), pytest.approx(0.047))


def test_worst_drift_of_nothing_fails():
    with pytest.raises(ValueError):
        tuning_runs.worst_drift({})
