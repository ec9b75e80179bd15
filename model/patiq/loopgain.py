# ---------------------------------------------------------------------------
# loopgain.py: charge-pump loop gain, bandwidth and margin
# ---------------------------------------------------------------------------
"""Third-order type-II loop: PFD and pump Icp/2pi, filter Z(s) = (1 + s R C1) /
(s (C1 + C2) (1 + s R Cs)) with Cs = C1 C2 / (C1 + C2), VCO 2 pi Kvco / s, divider 1/N."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass(frozen=True)
class Loop:
    icp: float        # A
    kvco: float       # Hz/V
    r: float = 8e3
    c1: float = 27e-12
    c2: float = 1.35e-12
    n: int = 32

    def __post_init__(self):
        for name in ("icp", "kvco", "r", "c1", "c2", "n"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} = {value!r} must be a positive number")

    def impedance(self, s):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * series))

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        return self.icp / (2 * np.pi) * self.impedance(s) * 2 * np.pi * self.kvco / s / self.n

    def closed_loop(self, frequency):
        """Phase transfer from reference to output, normalised to 1 at low frequency."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def crossover(self):
        return brentq(lambda f: abs(self.open_loop(f)) - 1, 1e3, 1e10)

    def phase_margin(self):
        return 180 + np.degrees(np.angle(self.open_loop(self.crossover())))

    def bandwidth(self):
        """Closed-loop -3 dB frequency of the phase transfer, above the peaking."""
        level = 1 / np.sqrt(2)
        grid = np.logspace(4, 10, 6001)
        response = np.abs(self.closed_loop(grid))
        above = np.nonzero(response < level)[0]
        if above.size == 0:
            raise ValueError("the closed loop never falls 3 dB")
        k = above[0]
        return brentq(lambda f: abs(self.closed_loop(f)) - level, grid[k - 1], grid[k])

    def peaking_db(self):
        grid = np.logspace(4, 10, 6001)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))
