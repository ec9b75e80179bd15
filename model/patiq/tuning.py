# ---------------------------------------------------------------------------
# tuning.py: VCO tuning curves, band coverage and Kvco
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError, crossings

BANDS = 16

# A tank that does not start still rings down from its kick; below this it is dead.
LEAST_AMPLITUDE = 0.05


@dataclass
class Tone:
    frequency: float
    amplitude: float
    current: float = float("nan")


# ---------------------------------------------------------------------------
# Waveform measurement
# ---------------------------------------------------------------------------
def measure_tone(time, differential, start):
    """Frequency from the rising zero crossings after start, and the differential amplitude."""
    time = np.asarray(time, float)
    differential = np.asarray(differential, float)
    if time.ndim != 1 or time.shape != differential.shape or time.size < 3:
        raise MeasurementError("the tank waveform is missing or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(differential))):
        raise MeasurementError("the tank waveform holds a value that is not a number")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("the tank waveform's time does not rise")
    late = time >= start
    if np.count_nonzero(late) < 3:
        raise MeasurementError(f"the tank waveform ends before {start:g} s")
    amplitude = 0.5 * float(np.ptp(differential[late]))
    if amplitude < LEAST_AMPLITUDE:
        raise MeasurementError(f"the tank does not oscillate ({amplitude * 1e3:.1f} mV after {start:g} s)")
    edges = crossings(time, differential, 0.0)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise MeasurementError(f"only {edges.size} rising zero crossings after {start:g} s")
    return Tone((edges.size - 1) / (edges[-1] - edges[0]), amplitude)


# ---------------------------------------------------------------------------
# Curves and figures
# ---------------------------------------------------------------------------
def curves_array(curves, points):
    """Frequencies as a (band, point) array; every band must hold every point."""
    if len(curves) < 2:
        raise ValueError("the tuning needs two bands or more")
    table = np.array([np.asarray(curves[band], float) for band in sorted(curves)])
    if table.ndim != 2 or table.shape[1] != len(points):
        raise ValueError("every band needs one frequency at each vctrl point")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("a frequency is missing or not positive")
    return table


def kvco(points, frequencies, vmid):
    """Slope at vmid from the two points that straddle it (Hz/V, sign kept)."""
    points, frequencies = np.asarray(points, float), np.asarray(frequencies, float)
    above = np.searchsorted(points, vmid)
    if above == 0 or above == points.size:
        raise ValueError(f"vmid {vmid:.3f} V is not inside the vctrl points")
    low, high = above - 1, above
    return (frequencies[high] - frequencies[low]) / (points[high] - points[low])


def band_steps(centres):
    """Spacing of each band to the next code at vmid, negative where a code raises the frequency."""
    centres = np.asarray(centres, float)
    return centres[:-1] - centres[1:]


def figures(curves, points, vmid):
    """The bench's figures from {band: frequencies at points}; bands ascend in capacitance."""
    points = np.asarray(points, float)
    table = curves_array(curves, points)
    steps = band_steps([np.interp(vmid, points, row) for row in table])

    # Coverage is against the mean of a band's two spacings, overlap against the spacing it spans.
    # Spacings are distances, so a bank wired out of order is judged by its rows instead of
    # stopping the bench.
    spacing = np.abs(steps)
    if np.any(spacing == 0):
        same = int(np.argmin(spacing))
        raise ValueError(f"band {same + 1} lies on band {same}")
    local = np.empty(table.shape[0])
    local[0], local[-1] = spacing[0], spacing[-1]
    local[1:-1] = 0.5 * (spacing[:-1] + spacing[1:])
    coverage = np.ptp(table, axis=1) / local

    # span shared by adjacent codes
    common = np.minimum(table[1:].max(axis=1), table[:-1].max(axis=1)) \
        - np.maximum(table[1:].min(axis=1), table[:-1].min(axis=1))
    overlap = common / spacing

    slopes = [kvco(points, row, vmid) for row in table]
    return {
        "f_low_ghz": table.min() / 1e9,
        "f_high_ghz": table.max() / 1e9,
        "overlap_min_steps": float(overlap.min()),
        "overlap_min_band": int(np.argmin(overlap)),
        "coverage_min_steps": float(coverage.min()),
        "coverage_min_band": int(np.argmin(coverage)),
        "step_min_mhz": steps.min() / 1e6,
        "step_max_mhz": steps.max() / 1e6,
        "kvco_min_mhz_v": min(slopes) / 1e6,
        "kvco_max_mhz_v": max(slopes) / 1e6,
        **{f"kvco_band{band:02d}_mhz_v": slope / 1e6 for band, slope in zip(sorted(curves), slopes)},
    }


def locate(curves, points, target, vmid):
    """Band and vctrl that put the VCO at target, preferring the band that reaches it nearest vmid."""
    points = np.asarray(points, float)
    table = curves_array(curves, points)
    best = None
    for band, row in zip(sorted(curves), table):
        if not np.all(np.diff(row) > 0):
            raise ValueError(f"band {band} does not rise with vctrl")
        if row[0] <= target <= row[-1]:
            vctrl = float(np.interp(target, row, points))
            if best is None or abs(vctrl - vmid) < abs(best[1] - vmid):
                best = (band, vctrl)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e9:.4f} GHz inside the window")
    return best


def nearest_band(frequency_at, target, bands=BANDS):
    """Band whose frequency at vmid lies nearest target, by bisection over the falling bank."""
    known = {}

    def at(band):
        if band not in known:
            known[band] = frequency_at(band)
        return known[band]

    low, high = 0, bands - 1
    if target >= at(low):
        return low
    if target <= at(high):
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) > target:
            low = middle
        else:
            high = middle
    return low if at(low) - target < target - at(high) else high
