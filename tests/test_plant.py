# ---------------------------------------------------------------------------
# test_plant.py: behavioural plant around the logic
# ---------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from patiq.fit import load
from patiq.plant import PHASE_WIDE_S, Codes, Filter, Plant

FIT = load(Path(__file__).parent / "cases" / "fit_typical.json")
TARGET = FIT.reference_hz * FIT.divide
RUNNING = dict(osc_en=True, tail=15, band=4)


def count_window(plant, codes, cycles=256):
    """fbclk rising edges over a number of clk cycles, as the search counts them."""
    edges = 0
    for _ in range(4 * cycles):
        edges += sum(1 for _, name, value in plant.step(codes) if name == "fbclk" and value == 1)
    return edges


def started(**options):
    plant = Plant(FIT, **options)
    plant.time = FIT.bias_settle_s
    return plant


def test_count_follows_a_frequency_step():
    plant = started()
    codes = Codes(**RUNNING)
    expected = 256 * FIT.frequency(4, FIT.vmid_v) / TARGET
    assert abs(count_window(plant, codes) - expected) <= 1
    plant.free_run_hz = TARGET * 1.02
    assert abs(count_window(plant, codes) - 256 * 1.02) <= 1
    plant.free_run_hz = TARGET * 0.98
    assert abs(count_window(plant, codes) - 256 * 0.98) <= 1


def test_no_count_without_oscillator():
    plant = started()
    assert count_window(plant, Codes(band=4, tail=15, osc_en=False), 8) == 0
    assert count_window(plant, Codes(band=4, tail=0, osc_en=True), 8) == 0


def test_clk_is_reference_by_4():
    plant = started()
    edges = [e for _ in range(16) for e in plant.step(Codes(**RUNNING)) if e[1] == "clk"]
    rises = [t for t, _, value in edges if value == 1]
    assert len(rises) == 4
    assert np.diff(rises) == pytest.approx(4 / FIT.reference_hz)


def test_filter_conserves_charge_and_follows_the_pole():
    filt = Filter(FIT.filter_r_ohm, FIT.filter_c1_f, FIT.filter_c2_f, FIT.varactor_pole_hz)
    state = filt.advance(np.zeros(3), 250e-6, 1e-9)
    state = filt.advance(state, 0.0, 5e-6)
    step = 250e-6 * 1e-9 / (FIT.filter_c1_f + FIT.filter_c2_f)
    assert state == pytest.approx([step] * 3, rel=1e-6)
    pole = filt.advance(np.array([0.0, 1.0, 0.0]), 0.0, 0.0)
    tau = 1 / (2 * math.pi * FIT.varactor_pole_hz)
    held = Filter(FIT.filter_r_ohm, 1.0, 1.0, FIT.varactor_pole_hz).advance(np.array([1.0, 1.0, 0.0]), 0.0, tau)
    assert pole[2] == pytest.approx(0.0, abs=1e-12)
    assert held[2] == pytest.approx(1 - math.exp(-1), rel=1e-3)


@pytest.mark.parametrize("lag, sign", [(300e-12, 1), (-300e-12, -1)])
def test_pump_charge_follows_the_phase(lag, sign):
    # fb lagging the reference pumps up, raising vctrl and the frequency
    plant = started()
    plant.free_run_hz = TARGET
    plant.phase = plant.next_fb - lag * TARGET if lag > 0 else plant.next_fb - 32 - lag * TARGET
    plant.step(Codes(**RUNNING, pump_en=True, preset=False))
    assert plant.history["error"][-1] == pytest.approx(lag, abs=1e-15)
    v1, vctrl, _ = plant.state - FIT.vmid_v
    charge = FIT.filter_c1_f * v1 + FIT.filter_c2_f * vctrl
    assert charge == pytest.approx(sign * FIT.icp_a[4] * abs(lag), rel=0.01)


@pytest.mark.parametrize("lag, wide", [(900e-12, True), (100e-12, False), (-900e-12, True)])
def test_wide_pulse_detector(lag, wide):
    plant = started()
    plant.free_run_hz = TARGET
    plant.phase = plant.next_fb - lag * TARGET if lag > 0 else plant.next_fb - 32 - lag * TARGET
    events = plant.step(Codes(**RUNNING, pump_en=True, preset=False))
    rises = [t for t, name, value in events if name == "phase_wide" and value == 1]
    assert bool(rises) == wide
    if wide and lag > 0:
        assert rises[0] == pytest.approx(plant.time - 1 / FIT.reference_hz + PHASE_WIDE_S)


def test_drift_moves_the_curve():
    plant = started(temperature_c=FIT.temperature_c + 100)
    shift = 100 * FIT.vctrl_drift_v_per_k
    assert plant.vco_frequency(Codes(**RUNNING)) == pytest.approx(FIT.frequency(4, FIT.vmid_v - shift))
    assert plant.vco_frequency(Codes(**RUNNING)) < FIT.frequency(4, FIT.vmid_v)


@pytest.mark.parametrize("shift", [0.15, -0.15])
def test_tuning_shift_moves_the_lock_point(shift):
    plant = started()
    plant.tuning_shift_v = shift
    plant.state = np.full(3, FIT.vmid_v + shift)
    assert plant.vco_frequency(Codes(**RUNNING)) == pytest.approx(FIT.frequency(4, FIT.vmid_v), rel=1e-12)
    plant.state = np.full(3, FIT.vmid_v)
    moved = plant.vco_frequency(Codes(**RUNNING))
    assert (moved < FIT.frequency(4, FIT.vmid_v)) == (shift > 0)


def test_amplitude_comparator_after_trim_settling():
    plant = started()
    codes = Codes(band=4, tail=20, osc_en=True, settle=True, amp=8)
    events = [event for _ in range(200) for event in plant.step(codes)]
    assert plant.amplitude == pytest.approx(FIT.tail_amplitude_v[20], rel=1e-3)
    assert plant.comparators(codes)["amp_hi"] == int(FIT.tail_amplitude_v[20] > FIT.amp_target_v[8])
    assert plant.comparators(Codes(band=4, tail=20, osc_en=True, amp=15))["amp_hi"] == 0
    decisions = [value for _, name, value in events if name == "amp_hi"]
    assert len(decisions) == 50 and decisions[-1] == 1


def test_settled_time_from_the_record():
    plant = Plant(FIT)
    errors = [math.nan, 50e-12, -20e-12, 12e-12, 3e-12, -9e-12, 11e-12, 4e-12, -2e-12, 1e-12]
    plant.history["time"] = [4e-9 * k for k in range(len(errors))]
    plant.history["error"] = errors
    assert plant.settled(10e-12) == pytest.approx(7 * 4e-9)
    assert plant.settled(20e-12) == pytest.approx(2 * 4e-9)
    plant.history["error"][-1] = -10.5e-12
    assert plant.settled(10e-12) is None


def test_enable_moves_vctrl_by_the_measured_kick():
    from patiq.plant import ENABLE_KICK_V, RELEASE_KICK_V
    # no edges reach the detector, so only the kick moves vctrl
    plant = started()
    plant.reference_on = False
    held = Codes(band=4, tail=15, osc_en=False, preset=False)
    plant.state = np.full(3, 0.5)
    plant.step(held)
    before = plant.vctrl
    plant.step(dataclasses.replace(held, pump_en=True))
    assert plant.vctrl - before == pytest.approx(ENABLE_KICK_V, rel=0.05)
    plant.step(dataclasses.replace(held, pump_en=True))
    assert plant.vctrl - before == pytest.approx(ENABLE_KICK_V, rel=0.05)

    plant = started()
    plant.reference_on = False
    plant.step(dataclasses.replace(held, preset=True))
    plant.step(dataclasses.replace(held, pump_en=True))
    assert plant.vctrl - FIT.vmid_v == pytest.approx(RELEASE_KICK_V, rel=0.05)
    assert RELEASE_KICK_V < 20 * ENABLE_KICK_V < 0
