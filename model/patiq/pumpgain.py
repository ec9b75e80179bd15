# ---------------------------------------------------------------------------
# pumpgain.py: PFD and pump gain from a charge sweep
# ---------------------------------------------------------------------------
"""The gain is the slope of the charge the pump delivers per reference cycle against
the phase error (fb edge minus ref edge, positive when fb lags), in amperes."""

import math

import numpy as np

from .waveform import MeasurementError

ERRORS = (-100e-12, -50e-12, -25e-12, 25e-12, 50e-12, 100e-12)

# Each error is applied twice, in an order that reads the same both ways, so a drift of
# vctrl or of the pump's settling that is linear in time adds nothing to the slope.
SEQUENCE = (-100e-12, 50e-12, -25e-12, 100e-12, -50e-12, 25e-12,
            25e-12, -50e-12, 100e-12, -25e-12, 50e-12, -100e-12)


def cycle_charges(time, current, starts, period):
    """Charge of current over [start, start + period) for every start."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    starts = np.asarray(starts, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise MeasurementError("the current and its time vector must be equal vectors of three points or more")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not rise strictly")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(starts))):
        raise MeasurementError("the current or a cycle start is not a number")
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"the period {period!r} must be a positive number of seconds")
    slack = 1e-6 * period
    if starts.size == 0 or starts[0] < time[0] - slack or starts[-1] + period > time[-1] + slack:
        raise MeasurementError("a cycle falls outside the record")

    # running integral, read at each window's ends by linear interpolation
    total = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    return np.interp(starts + period, time, total) - np.interp(starts, time, total)


def gain(errors, charges):
    """(slope in A, intercept in C) of charge against phase error by least squares."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise MeasurementError("errors and charges must be equal vectors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an error or a charge is not a number")
    if np.unique(errors).size < 3 or not (errors.min() < 0 < errors.max()):
        raise MeasurementError("the sweep needs three errors or more, on both sides of zero")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise MeasurementError(f"the charge falls as fb lags more ({slope:g} A): a swapped edge or sign")
    return float(slope), float(intercept)


def at(levels, gains, vctrl):
    """Gain at vctrl, linear between the measured levels and along the end segment beyond them."""
    levels, gains = np.asarray(levels, float), np.asarray(gains, float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 2:
        raise ValueError("levels and gains must be equal vectors of two points or more")
    if not (np.all(np.diff(levels) > 0) and np.all(np.isfinite(gains)) and np.all(gains > 0)):
        raise ValueError("levels must rise and every gain must be a positive number")
    vctrl = np.asarray(vctrl, float)
    index = np.clip(np.searchsorted(levels, vctrl) - 1, 0, levels.size - 2)
    fraction = (vctrl - levels[index]) / (levels[index + 1] - levels[index])
    found = gains[index] + fraction * (gains[index + 1] - gains[index])
    if np.any(found <= 0):
        raise ValueError("the gain extends to zero or below inside the range asked for")
    return found if found.ndim else float(found)
