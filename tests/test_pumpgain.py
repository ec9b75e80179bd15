# ---------------------------------------------------------------------------
# test_pumpgain.py: charge sweep of the PFD and pump
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from patiq import pumpgain
from patiq.waveform import MeasurementError

PERIOD = 4e-9


def pulses(widths, amplitude=200e-6, step=1e-12):
    """A current with one pulse a cycle, starting 1 ns into it: width > 0 up, < 0 dn."""
    time = np.arange(0, PERIOD * len(widths) + step / 2, step)
    current = np.zeros_like(time)
    for k, width in enumerate(widths):
        start = k * PERIOD + 1e-9
        current[(time >= start) & (time < start + abs(width))] = np.sign(width) * amplitude
    return time, current


def test_cycle_charges_are_pulse_areas():
    time, current = pulses([100e-12, -50e-12, 25e-12])
    found = pumpgain.cycle_charges(time, current, np.arange(3) * PERIOD, PERIOD)
    assert found == pytest.approx([20e-15, -10e-15, 5e-15], rel=0.02)


def test_cycle_outside_the_record_fails():
    time, current = pulses([100e-12, -50e-12])
    with pytest.raises(MeasurementError):
        pumpgain.cycle_charges(time, current, [0.0, PERIOD, 2 * PERIOD], PERIOD)
    with pytest.raises(MeasurementError):
        pumpgain.cycle_charges(time, current[:-1], [0.0], PERIOD)
    current[5] = np.nan
    with pytest.raises(MeasurementError):
        pumpgain.cycle_charges(time, current, [0.0], PERIOD)


def test_gain_of_a_known_line():
    errors = np.array(pumpgain.SEQUENCE)
    # 210 uA of slope, 3 fC in phase, and a drift of 0.1 fC a cycle that the order cancels
    charges = 210e-6 * errors + 3e-15 + 0.1e-15 * np.arange(errors.size)
    slope, intercept = pumpgain.gain(errors, charges)
    assert slope == pytest.approx(210e-6, rel=1e-9)
    assert intercept == pytest.approx(3e-15 + 0.1e-15 * 5.5, rel=1e-6)


def test_gain_of_a_swapped_sign_fails():
    errors = np.array(pumpgain.ERRORS)
    with pytest.raises(MeasurementError):
        pumpgain.gain(errors, -210e-6 * errors)


def test_gain_of_garbled_or_missing_input_fails():
    errors = np.array(pumpgain.ERRORS)
    charges = 210e-6 * errors
    for bad_errors, bad_charges in ((errors[:-1], charges), (errors, np.where(errors > 0, np.nan, charges)),
                                    (np.abs(errors), charges), ([], []), (errors[:2], charges[:2])):
        with pytest.raises(MeasurementError):
            pumpgain.gain(bad_errors, bad_charges)


def test_gain_between_and_beyond_levels():
    levels, gains = [0.41, 0.575, 0.74], [220e-6, 210e-6, 190e-6]
    assert pumpgain.at(levels, gains, 0.575) == pytest.approx(210e-6)
    assert pumpgain.at(levels, gains, 0.4925) == pytest.approx(215e-6)
    # beyond the ends along the end segments, in both directions
    assert pumpgain.at(levels, gains, 0.80) == pytest.approx(190e-6 - 20e-6 * 0.06 / 0.165)
    assert pumpgain.at(levels, gains, 0.35) == pytest.approx(220e-6 + 10e-6 * 0.06 / 0.165)
    found = pumpgain.at(levels, gains, [0.35, 0.80])
    assert found[0] > found[1]


def test_gain_levels_must_rise():
    with pytest.raises(ValueError):
        pumpgain.at([0.575, 0.41, 0.74], [210e-6, 220e-6, 190e-6], 0.5)
    with pytest.raises(ValueError):
        pumpgain.at([0.41, 0.74], [210e-6, -1e-6], 0.5)
