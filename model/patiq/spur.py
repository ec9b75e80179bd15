# ---------------------------------------------------------------------------
# spur.py: reference spur from the control-voltage ripple
# ---------------------------------------------------------------------------
# A ripple tone of peak A_k at f_k = k*f_ref frequency-modulates the oscillator by
# Kvco*A_k. Narrow-band FM puts each first sideband at beta/2 = Kvco*A_k/(2*f_k)
# of the carrier. Dividing the carrier by 2 halves beta, so 6 dB less at 4 GHz.
import math

import numpy as np

from .waveform import MeasurementError

SAMPLES = 128
FITTED = 24


def _checked(time, *signals):
    try:
        time = np.asarray(time, dtype=float)
        signals = [np.asarray(signal, dtype=float) for signal in signals]
    except (TypeError, ValueError):
        raise MeasurementError("a waveform is not an array of numbers") from None
    if time.ndim != 1 or time.size < 3:
        raise MeasurementError("the time vector is missing or too short")
    if not np.all(np.isfinite(time)) or not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not rise strictly")
    for signal in signals:
        if signal.shape != time.shape:
            raise MeasurementError("a signal and its time vector differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("a signal holds a value that is not a number")
    return time, signals


def _window(time, period, cycles):
    if not math.isfinite(period) or period <= 0:
        raise MeasurementError(f"the reference period {period} is not positive")
    if cycles < 1 or time[-1] - time[0] < cycles * period * (1 - 1e-9):
        raise MeasurementError(f"the run is shorter than {cycles} reference cycles")
    return time[-1] - cycles * period


def ripple_tones(time, signal, period, cycles, harmonics=5):
    """Peak amplitude of the ripple at k/period, k = 1..harmonics, over the last whole cycles.

    A straight line is fitted together with the harmonics, so that a slow drift of the
    control voltage does not read as a sawtooth at the reference."""
    time, (signal,) = _checked(time, signal)
    start = _window(time, period, cycles)
    if not 1 <= harmonics <= FITTED:
        raise MeasurementError(f"{harmonics} harmonics cannot be read from {SAMPLES} samples a cycle")
    grid = start + np.arange(cycles * SAMPLES) * period / SAMPLES
    values = np.interp(grid, time, signal)
    angle = 2 * math.pi * (grid - start) / period
    columns = [np.ones_like(grid), (grid - start) / period]
    for order in range(1, FITTED + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.hypot(solution[2::2], solution[3::2])[:harmonics]


def charge_per_cycle(time, current, period, cycles):
    """Mean charge a cycle carried by current over the last whole cycles (C)."""
    time, (current,) = _checked(time, current)
    start = _window(time, period, cycles)
    grid = np.linspace(start, time[-1], cycles * SAMPLES * 8 + 1)
    return float(np.trapezoid(np.interp(grid, time, current), grid) / cycles)


def sideband_dbc(kvco, amplitude, frequency):
    """First FM sideband of a ripple tone at the oscillator, dBc."""
    amplitude = np.asarray(amplitude, float)
    frequency = np.asarray(frequency, float)
    if not math.isfinite(kvco) or kvco == 0:
        raise MeasurementError("Kvco must be a nonzero number")
    if np.any(frequency <= 0) or np.any(amplitude < 0) or not np.all(np.isfinite(amplitude)):
        raise MeasurementError("ripple tones need positive frequencies and amplitudes of zero or more")
    beta = abs(kvco) * amplitude / frequency
    with np.errstate(divide="ignore"):
        return 20 * np.log10(beta / 2)


def worst_spur(kvco, amplitudes, reference):
    """(harmonic, dBc) of the largest sideband of the ripple tones at k*reference."""
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.ndim != 1 or amplitudes.size < 1:
        raise MeasurementError("no ripple tone given")
    levels = sideband_dbc(kvco, amplitudes, reference * np.arange(1, amplitudes.size + 1))
    worst = int(np.argmax(levels))
    return worst + 1, float(levels[worst])


def balance_offset(offsets, charges, reach=150e-12):
    """Phase offset where the pump's net charge a cycle is zero, by a straight-line fit.

    The loop settles where the charge balances, so this is its static offset. A fit
    whose zero lies more than reach beyond the points is refused."""
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.shape != charges.shape:
        raise MeasurementError("the balance needs two offsets or more, each with its charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an offset or a charge is not a number")
    if np.unique(offsets).size != offsets.size:
        raise MeasurementError("two runs share one offset")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasurementError("the net charge does not rise as fb lags further: no balance")
    zero = -intercept / slope
    if not offsets.min() - reach <= zero <= offsets.max() + reach:
        raise MeasurementError(f"the charge balances at {zero * 1e12:.0f} ps, beyond the runs")
    return float(zero)
