# ---------------------------------------------------------------------------
# test_lockmeas.py: phase error and power measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from patiq import lockmeas
from patiq.lockmeas import MeasurementError, average_power, drift, hold_error, phase_errors, settling_time
from patiq.waveform import crossings

PERIOD = 4e-9
STEP = 1e-12


def square(time, delays, edge=30e-12):
    """A 1.2 V clock whose k-th rising edge is at k*PERIOD + delays[k], with linear edges."""
    out = np.zeros_like(time)
    for k, delay in enumerate(delays):
        start = k * PERIOD + delay
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - PERIOD / 2) / edge, 0, 1)
        out += 1.2 * (rise - fall)
    return out


def clocks(errors):
    time = np.arange(0, (len(errors) + 1) * PERIOD, STEP)
    ref = square(time, [1e-9] * len(errors))
    fb = square(time, [1e-9 + e for e in errors])
    return time, ref, fb


# ---- phase error ----

def test_known_lag_and_sign():
    errors = [100e-12 * 0.8 ** k for k in range(30)]
    time, ref, fb = clocks(errors)
    _, found = phase_errors(time, ref, fb, 0.6)
    assert found == pytest.approx(errors, abs=0.05e-12)
    assert found[0] > 0


def test_lead_is_negative():
    time, ref, fb = clocks([-37e-12] * 25)
    _, found = phase_errors(time, ref, fb, 0.6)
    assert np.all(found == pytest.approx(-37e-12, abs=0.05e-12))


def test_falling_edges_are_not_taken():
    time, ref, fb = clocks([5e-12] * 25)
    _, found = phase_errors(time, ref, 1.2 - fb, 0.6)
    assert not np.any(np.abs(found - 5e-12) < 1e-12)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, np.array([0.0, 0.0, 1.0]), 0.25) == pytest.approx([1.25])


# ---- hold window ----

def test_hold_takes_worst_of_last_twenty_in_both_orders():
    tail = [1e-12] * 19
    for errors in ([50e-12] + [8e-12] + tail, [50e-12] + tail + [-8e-12]):
        times = np.arange(len(errors)) * PERIOD
        assert hold_error(times, errors) == pytest.approx(8e-12, rel=1e-6, abs=0)


def test_hold_needs_twenty_cycles():
    with pytest.raises(MeasurementError):
        hold_error(np.arange(19) * PERIOD, [1e-12] * 19)


def test_hold_rejects_nan():
    errors = [1e-12] * 20
    errors[5] = float("nan")
    with pytest.raises(MeasurementError):
        hold_error(np.arange(20) * PERIOD, errors)


def test_settling():
    errors = [100e-12, 40e-12, 12e-12, 9e-12, -3e-12, 2e-12]
    times = np.arange(6) * PERIOD
    assert settling_time(times, errors, 10e-12) == pytest.approx(3 * PERIOD)
    assert settling_time(times, errors[:3], 10e-12) is None


# ---- garbled input ----

def test_missing_feedback_fails():
    time = np.arange(0, 40e-9, STEP)
    with pytest.raises(MeasurementError):
        phase_errors(time, square(time, [0] * 9), np.zeros_like(time), 0.6)


def test_unequal_lengths_fail():
    time, ref, fb = clocks([0] * 5)
    with pytest.raises(MeasurementError):
        phase_errors(time, ref, fb[:-1], 0.6)


def test_time_must_rise():
    time, ref, fb = clocks([0] * 5)
    with pytest.raises(MeasurementError):
        phase_errors(time[::-1], ref, fb, 0.6)


# ---- power ----

def test_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -10e-3, -20e-3)
    assert average_power(time, current, 1.2, 5e-9, 10e-9) == pytest.approx(24e-3, rel=1e-3)
    assert average_power(time, current, 1.2, 0, 5e-9) == pytest.approx(12e-3, rel=1e-3)


def test_power_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        average_power(time, -np.ones_like(time), 1.2, 5e-9, 11e-9)


def test_drift_of_a_known_ramp_and_its_sign():
    times = np.arange(40) * PERIOD
    errors = 5e-12 - 0.03e-12 * np.arange(40)
    errors[:20] = 80e-12
    assert drift(times, errors) * PERIOD == pytest.approx(-0.03e-12, rel=1e-6, abs=0)
    assert drift(times, -errors) * PERIOD == pytest.approx(0.03e-12, rel=1e-6, abs=0)


def test_drift_needs_its_window():
    with pytest.raises(MeasurementError):
        drift(np.arange(10) * PERIOD, np.zeros(10))
    with pytest.raises(MeasurementError):
        drift(np.arange(30) * PERIOD, np.full(30, np.nan))


# ---------------------------------------------------------------------------
# Step response by superposition
# ---------------------------------------------------------------------------
def pair(count=60, shift=100e-12):
    """A known step response and a start-up transient common to both runs."""
    k = np.arange(count)
    step = -100e-12 * np.exp(-k / 12.0) * np.cos(k / 9.0)
    common = 178e-12 * (k == 0) + 40e-12 * np.exp(-k / 3.0) - 2e-12
    phased_times = 10e-9 + k * PERIOD
    return phased_times + shift, step + common, phased_times, common, step


def test_common_transient_cancels():
    stepped_times, stepped, phased_times, phased, step = pair()
    found = lockmeas.step_response(stepped_times, stepped, phased_times, phased, 60, PERIOD)
    assert np.allclose(found, step, atol=1e-18)
    # swapping the runs turns the step over
    found = lockmeas.step_response(phased_times + 100e-12, phased, phased_times, stepped, 60, PERIOD)
    assert np.allclose(found, -step, atol=1e-18)


def test_unequal_records_fail():
    stepped_times, stepped, phased_times, phased, _ = pair()
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.step_response(stepped_times[:-1], stepped[:-1], phased_times, phased, 60, PERIOD)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.step_response(stepped_times, stepped, phased_times[:-1], phased[:-1], 60, PERIOD)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.step_response(stepped_times, stepped, phased_times, phased, 61, PERIOD)


def test_missing_edge_fails():
    stepped_times, stepped, phased_times, phased, _ = pair(61)
    # one edge dropped from the middle, and the last dropped from the other, so the counts agree
    gap = np.delete(np.arange(61), 30)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.step_response(stepped_times[gap], stepped[gap], phased_times[:60], phased[:60], 60, PERIOD)


def test_records_a_cycle_apart_fail():
    stepped_times, stepped, phased_times, phased, _ = pair(61)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.step_response(stepped_times[1:], stepped[1:], phased_times[:60], phased[:60], 60, PERIOD)


def test_garbled_record_fails():
    stepped_times, stepped, phased_times, phased, _ = pair()
    stepped = stepped.copy()
    stepped[7] = np.nan
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.step_response(stepped_times, stepped, phased_times, phased, 60, PERIOD)


# ---------------------------------------------------------------------------
# Ten-cycle checks: count and correction
# ---------------------------------------------------------------------------
TANK_HZ = 32 / PERIOD


def divided(ratio, periods=4, step=2e-12, phase=0.1):
    """A tank sine at 8 GHz and fb, a square wave with ratio tank cycles a period, 30 ps edges."""
    time = np.arange(0, periods * ratio / TANK_HZ + 1e-9, step)
    tank = 0.8 * np.sin(2 * np.pi * (TANK_HZ * time + phase))
    fb = square(time, [0.3e-9 + (ratio / 32 - 1) * k * PERIOD for k in range(periods + 1)])
    return time, tank, fb


def test_count_is_32_per_period():
    time, tank, fb = divided(32)
    _, counts = lockmeas.cycles_per_period(time, tank, fb, 0.0, 0.6)
    assert list(counts) == [32] * 4


def test_count_catches_a_divider_of_16_and_64():
    for ratio in (16, 64):
        time = np.arange(0, 5 * ratio / TANK_HZ, 2e-12)
        tank = 0.8 * np.sin(2 * np.pi * TANK_HZ * time + 0.3)
        fb = np.where((TANK_HZ * time / ratio + 0.75) % 1 < 0.5, 1.2, 0.0)
        _, counts = lockmeas.cycles_per_period(time, tank, fb, 0.0, 0.6)
        assert set(counts) == {ratio}


def test_farthest_count_in_both_orders():
    assert lockmeas.farthest_count([32, 32, 31, 32], 32) == 31
    assert lockmeas.farthest_count([32, 33, 32, 34, 32], 32) == 34
    assert lockmeas.farthest_count([34, 32, 33], 32) == 34
    assert lockmeas.farthest_count([32] * 10, 32) == 32
    with pytest.raises(MeasurementError):
        lockmeas.farthest_count([], 32)


def test_count_needs_a_whole_period_and_a_tank():
    time, tank, fb = divided(32)
    with pytest.raises(MeasurementError):
        lockmeas.cycles_per_period(time, tank, np.zeros_like(time), 0.0, 0.6)
    with pytest.raises(MeasurementError):
        lockmeas.cycles_per_period(time, np.full_like(time, -0.1), fb, 0.0, 0.6)
    tank[100] = np.nan
    with pytest.raises(MeasurementError):
        lockmeas.cycles_per_period(time, tank, fb, 0.0, 0.6)


def charge_pump_vctrl(edges, errors, time):
    """vctrl that steps by 2 mV per ns of error just after each reference edge (a lagging fb raises it)."""
    vctrl = np.full_like(time, 0.55)
    for edge, error in zip(edges, errors):
        vctrl += np.where(time > edge + 0.1e-9, 2e-3 * error / 1e-9, 0)
    return vctrl


def test_correction_right_sign_is_positive():
    edges = 5e-9 + np.arange(11) * PERIOD
    time = np.arange(0, 50e-9, 10e-12)
    for sign in (1, -1):
        errors = sign * 20e-12 * 0.97 ** np.arange(11)
        steps = lockmeas.correction_steps(edges, errors, time, charge_pump_vctrl(edges, errors, time), 0.25e-9)
        assert steps == pytest.approx(2e-3 * 20e-12 / 1e-9 * 0.97 ** np.arange(10), rel=1e-9)


def test_correction_swapped_sign_is_negative():
    edges = 5e-9 + np.arange(11) * PERIOD
    time = np.arange(0, 50e-9, 10e-12)
    errors = np.full(11, 20e-12)
    backwards = 1.1 - charge_pump_vctrl(edges, errors, time)
    assert np.all(lockmeas.correction_steps(edges, errors, time, backwards, 0.25e-9) < 0)
    # an oscillator that slows with vctrl turns the same steps over
    forwards = charge_pump_vctrl(edges, errors, time)
    assert np.all(lockmeas.correction_steps(edges, errors, time, forwards, 0.25e-9, rising=False) < 0)


def test_correction_fails_on_garbled_input():
    edges = 5e-9 + np.arange(11) * PERIOD
    time = np.arange(0, 50e-9, 10e-12)
    errors = np.full(11, 20e-12)
    vctrl = charge_pump_vctrl(edges, errors, time)
    with pytest.raises(MeasurementError):
        lockmeas.correction_steps(edges, errors[:-1], time, vctrl, 0.25e-9)
    with pytest.raises(MeasurementError):
        lockmeas.correction_steps(edges[:1], errors[:1], time, vctrl, 0.25e-9)
    with pytest.raises(MeasurementError):
        lockmeas.correction_steps(edges + 20e-9, errors, time, vctrl, 0.25e-9)
    vctrl[7] = np.nan
    with pytest.raises(MeasurementError):
        lockmeas.correction_steps(edges, errors, time, vctrl, 0.25e-9)
