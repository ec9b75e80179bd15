# ---------------------------------------------------------------------------
# waveform.py: edge times and frequency of sampled waveforms
# ---------------------------------------------------------------------------
import numpy as np


class MeasurementError(ValueError):
    pass


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float) - level
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal vectors of two points or more")
    before, after = signal[:-1], signal[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = np.nonzero(found)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, level, start=0.0):
    """Mean frequency from the rising crossings after start."""
    edges = crossings(time, signal, level)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising crossings after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])
