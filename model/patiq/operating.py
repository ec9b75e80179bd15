# ---------------------------------------------------------------------------
# operating.py: lock points of every band and the pump trim
# ---------------------------------------------------------------------------
import math

import numpy as np

from .tuning import curves_array

REFERENCE_RANGE = (240e6, 250e6)
DIVIDE = 32
WINDOW = (0.35, 0.80)
POINTS_PER_BAND = 24

BANDWIDTH_WINDOW = (3.5e6, 7.0e6)

# ---- pump trim ----
# The logic sets icp from the tail code that the amplitude trim settled on. vamp follows the
# peak detector's level at rest, so the trim at amp 8, the register's reset value, leaves a
# swing of about 0.9 V at fast, 1.0 V at typical and 1.2 V at slow, and the tail code carries the
# corner (6 to 7 at fast, 8 to 10 at typical, 14 to 17 at slow). A tail code at or above a step
# takes the next trim code. The tail code also follows temperature, supply and the amp
# register, so at crossings it can pick the wrong code (design review, H1). The codes centre
# the bandwidth on the PFD and pump's effective gain, which is 76 to 93 % of the DC current
# and falls toward both ends of the window.
DEFAULT_AMP_CODE = 8
DEFAULT_ICP_CODE = 4
TAIL_STEPS = (8, 12)
ICP_BY_STEP = (0, 2, 7)


def local_slopes(points, frequencies, at):
    """Kvco at each vctrl in at: segment slopes placed at segment centres, linear between them."""
    points, frequencies = np.asarray(points, float), np.asarray(frequencies, float)
    slopes = np.diff(frequencies) / np.diff(points)
    centres = 0.5 * (points[1:] + points[:-1])
    return np.interp(np.asarray(at, float), centres, slopes)


def lock_points(curves, points, reference_range=REFERENCE_RANGE, divide=DIVIDE, window=WINDOW,
                per_band=POINTS_PER_BAND):
    """[(band, vctrl, frequency, kvco)] wherever a band holds divide x reference inside the window.

    A band counts when some reference in the range puts its lock inside the window; its
    vctrl then spans the part of the window where it holds the range."""
    points = np.asarray(points, float)
    table = curves_array(curves, points)
    low, high = divide * reference_range[0], divide * reference_range[1]
    if not (points[0] <= window[0] and points[-1] >= window[1]):
        raise ValueError("the tuning points do not span the pump's window")
    found = []
    for band, row in zip(sorted(curves), table):
        if not np.all(np.diff(row) > 0):
            raise ValueError(f"band {band} does not rise with vctrl")
        grid = np.linspace(*window, 2001)
        frequency = np.interp(grid, points, row)
        inside = (frequency >= low) & (frequency <= high)
        if not inside.any():
            continue
        span = grid[inside]
        for vctrl in np.linspace(span[0], span[-1], per_band):
            found.append((band, float(vctrl), float(np.interp(vctrl, points, row)),
                          float(local_slopes(points, row, vctrl))))
    if not found:
        raise ValueError("no band holds the reference range inside the window")
    return found


TAIL_BITS = 5


def trim_code(amplitude, target, bits=TAIL_BITS):
    """Tail code that the logic's amplitude trim leaves: successive approximation from the top bit.

    Each step sets the next bit and clears it again where the swing at that code lies above
    target (amp_hi high), so a swing that rises with the code ends at the largest code whose
    swing does not exceed target. amplitude is a list by code or a function of the code."""
    if not (isinstance(target, (int, float, np.floating)) and math.isfinite(target) and target > 0):
        raise ValueError(f"the trim target {target!r} is not a positive number")
    read = amplitude if callable(amplitude) else lambda code: amplitude[code]
    if not callable(amplitude) and len(amplitude) != 2 ** bits:
        raise ValueError(f"{len(amplitude)} amplitudes for a {bits}-bit tail code")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        swing = read(trial)
        if not (isinstance(swing, (int, float, np.floating)) and math.isfinite(swing) and swing >= 0):
            raise ValueError(f"the swing at tail code {trial} is {swing!r}")
        if swing <= target:
            code = trial
    return code


def tail_group(tail, steps=TAIL_STEPS):
    if not (isinstance(tail, (int, np.integer)) and 0 <= tail < 32):
        raise ValueError(f"tail {tail!r} is not a code from 0 to 31")
    return sum(int(tail) >= step for step in steps)


def icp_code(tail, steps=TAIL_STEPS, codes=ICP_BY_STEP):
    """Pump trim code for the calibrated tail code."""
    code = codes[tail_group(tail, steps)]
    if not 0 <= code < 8:
        raise ValueError(f"trim code {code} for tail {tail} is outside 0 to 7")
    return code


def trim_table(cases, window=BANDWIDTH_WINDOW, codes=range(8), steps=TAIL_STEPS):
    """Trim code for each tail group that centres its bandwidth in the window, in log terms.

    cases holds, for each corner, (tail code, lock points, bandwidth(icp_code, vctrl, kvco));
    the code of a group is the one whose worst point over its corners lies furthest inside."""
    table = {}
    for group in sorted({tail_group(tail, steps) for tail, _, _ in cases}):
        def margin(code):
            found = [bandwidth(code, vctrl, kvco) for tail, points, bandwidth in cases
                     if tail_group(tail, steps) == group for _, vctrl, _, kvco in points]
            return min(math.log(min(found) / window[0]), math.log(window[1] / max(found)))
        table[group] = max(codes, key=margin)
    return table


def pump_current(codes_to_amps, code):
    """Measured Icp of a trim code."""
    if code not in codes_to_amps:
        raise ValueError(f"no measured pump current for trim code {code}")
    value = codes_to_amps[code]
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"the pump current of code {code} is {value!r}")
    return value
