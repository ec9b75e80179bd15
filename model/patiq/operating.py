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
# The logic sets icp from the band code that the search chose, by this table. The band
# code carries the corner (the bank's spread moves the chosen bands by about four codes
# from slow to fast), so no other calibration figure is needed. The table is trim_table()
# of the three corners' fits over the lock points between vlo and vhi, where the window
# comparators keep the loop in track; bands 0 and 15, which no corner chooses, copy their
# neighbours. The bias and pump are measured at the default code.
DEFAULT_ICP_CODE = 4
ICP_TABLE = {0: 7, 1: 7, 2: 7, 3: 7, 4: 6, 5: 5, 6: 4, 7: 5,
             8: 5, 9: 3, 10: 3, 11: 4, 12: 4, 13: 4, 14: 2, 15: 2}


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


def icp_code(band, table=None):
    """Pump trim code for a band: table maps band codes to codes, others take the default."""
    if not (isinstance(band, (int, np.integer)) and 0 <= band < 16):
        raise ValueError(f"band {band!r} is not a code from 0 to 15")
    code = (ICP_TABLE if table is None else table).get(int(band), DEFAULT_ICP_CODE)
    if not 0 <= code < 8:
        raise ValueError(f"trim code {code} for band {band} is outside 0 to 7")
    return code


def trim_table(cases, window=BANDWIDTH_WINDOW, codes=range(8)):
    """{band: code} that centres each band's bandwidth in the window, in log terms.

    cases holds, for each corner, (lock points, bandwidth(icp_code, kvco)); a band's code is
    the one whose worst point over every corner lies furthest inside the window."""
    bands = sorted({band for points, _ in cases for band, *_ in points})
    table = {}
    for band in bands:
        def margin(code):
            found = [bandwidth(code, kvco) for points, bandwidth in cases
                     for mine, _, _, kvco in points if mine == band]
            return min(math.log(min(found) / window[0]), math.log(window[1] / max(found)))
        table[band] = max(codes, key=margin)
    return table


def pump_current(codes_to_amps, code):
    """Measured Icp of a trim code."""
    if code not in codes_to_amps:
        raise ValueError(f"no measured pump current for trim code {code}")
    value = codes_to_amps[code]
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"the pump current of code {code} is {value!r}")
    return value
