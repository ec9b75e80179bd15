# ---------------------------------------------------------------------------
# lockmeas.py: phase error and power of a loop transient
# ---------------------------------------------------------------------------
import numpy as np

from .waveform import MeasurementError, crossings


def _checked(time, *signals):
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 3:
        raise MeasurementError("the time vector is missing or too short")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not rise strictly")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, float)
        if signal.shape != time.shape:
            raise MeasurementError("a signal and its time vector differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("a signal holds a value that is not a number")
        arrays.append(signal)
    return time, arrays


def phase_errors(time, ref, fb, threshold):
    """(reference edge times, fb edge minus reference edge) for every reference rising edge
    that has a feedback rising edge within half a reference period. Positive: fb lags."""
    time, (ref, fb) = _checked(time, ref, fb)
    ref_edges = crossings(time, ref, threshold)
    fb_edges = crossings(time, fb, threshold)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasurementError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges: no loop to measure")
    half = 0.5 * np.median(np.diff(ref_edges))
    nearest = np.searchsorted(fb_edges, ref_edges)
    times, errors = [], []
    for edge, index in zip(ref_edges, nearest):
        near = [fb_edges[i] for i in (index - 1, index) if 0 <= i < fb_edges.size]
        best = min(near, key=lambda other: abs(other - edge))
        if abs(best - edge) < half:
            times.append(edge)
            errors.append(best - edge)
    return np.array(times), np.array(errors)


def hold_error(edge_times, errors, cycles=20):
    """Worst |phase error| over the last cycles reference edges."""
    edge_times, errors = np.asarray(edge_times, float), np.asarray(errors, float)
    if errors.size < cycles or edge_times.size != errors.size:
        raise MeasurementError(f"{errors.size} paired edges, fewer than the {cycles} the hold window needs")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("a phase error is not a number")
    return float(np.max(np.abs(errors[-cycles:])))


def settling_time(edge_times, errors, bound):
    """Time of the first reference edge after which |error| stays within bound; None if never."""
    edge_times, errors = np.asarray(edge_times, float), np.asarray(errors, float)
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if outside.size == 0:
        return float(edge_times[0])
    if outside[-1] + 1 >= errors.size:
        return None
    return float(edge_times[outside[-1] + 1])


def average_power(time, current, volts, start, stop):
    """Mean of volts times the current drawn from a supply source over [start, stop].
    ngspice gives a source's current flowing into its positive node, so a load draws a negative one."""
    time, (current,) = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 4001)
    drawn = -np.interp(grid, time, current)
    return float(volts * np.trapezoid(drawn, grid) / (stop - start))


def drift(edge_times, errors, cycles=20):
    """Slope of the phase error over the last cycles reference edges, by a straight-line fit (s/s)."""
    edge_times, errors = np.asarray(edge_times, float), np.asarray(errors, float)
    if errors.size < cycles or edge_times.size != errors.size or cycles < 3:
        raise MeasurementError(f"{errors.size} paired edges, fewer than the {cycles} a drift fit needs")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(edge_times))):
        raise MeasurementError("a phase error or edge time is not a number")
    return float(np.polyfit(edge_times[-cycles:], errors[-cycles:], 1)[0])


def step_response(stepped_times, stepped, phased_times, phased, count, period):
    """Edge-by-edge difference of two runs alike but for the initial error, over count edges.

    Each record must hold exactly count reference edges, one period apart, and the two must sit
    a constant shift apart, so that pairing by index pairs the same cycle of both runs."""
    records = []
    for times, errors in ((stepped_times, stepped), (phased_times, phased)):
        times, errors = np.asarray(times, float), np.asarray(errors, float)
        if times.ndim != 1 or times.shape != errors.shape:
            raise MeasurementError("a record's edge times and errors differ in length")
        if times.size != count:
            raise MeasurementError(f"a record holds {times.size} reference edges, not the {count} planned")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
            raise MeasurementError("an edge time or error is not a number")
        if count < 2 or not np.allclose(np.diff(times), period, rtol=0.05, atol=0):
            raise MeasurementError("a record's reference edges are not one period apart: an edge is missing")
        records.append((times, errors))
    (stepped_times, stepped), (phased_times, phased) = records
    shift = stepped_times - phased_times
    if np.ptp(shift) > 0.02 * period or abs(shift[0]) > 0.5 * period:
        raise MeasurementError("the two records' edges do not pair cycle by cycle")
    return stepped - phased


def cycles_per_period(time, fast, slow, fast_level, slow_level):
    """Rising crossings of fast in each period of slow, from one rising edge of slow to the next."""
    time, (fast, slow) = _checked(time, fast, slow)
    fast_edges = crossings(time, fast, fast_level)
    slow_edges = crossings(time, slow, slow_level)
    if slow_edges.size < 2:
        raise MeasurementError(f"{slow_edges.size} rising edges of the slow clock: no whole period to count")
    if fast_edges.size == 0:
        raise MeasurementError("the fast clock never crosses its level")
    counts = np.diff(np.searchsorted(fast_edges, slow_edges))
    return slow_edges, counts


def farthest_count(counts, expected):
    """The count farthest from expected, the later one of a tie."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasurementError("no period was counted")
    return int(counts[np.nonzero(np.abs(counts - expected) == np.max(np.abs(counts - expected)))[0][-1]])


def correction_steps(edge_times, errors, time, level, lead, rising=True):
    """Step of a loop node over each reference cycle, signed so that a step that reduces the error is positive.

    level is read lead before each reference edge, ahead of that edge's pump pulse, and the step of
    cycle k runs from edge k to edge k + 1. An error is fb's edge minus the reference's: a lagging fb
    needs a faster oscillator, so the node must rise where the oscillator rises with it (rising=True)."""
    edge_times, errors = np.asarray(edge_times, float), np.asarray(errors, float)
    if edge_times.ndim != 1 or edge_times.shape != errors.shape or edge_times.size < 2:
        raise MeasurementError("fewer than two reference edges, or edges and errors differ in length")
    if not (np.all(np.isfinite(edge_times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("an edge time or error is not a number")
    time, (level,) = _checked(time, level)
    reads = edge_times - lead
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise MeasurementError("a reference edge lies outside the record")
    steps = np.diff(np.interp(reads, time, level))
    return steps * np.sign(errors[:-1]) * (1 if rising else -1)
