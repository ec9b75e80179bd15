# ---------------------------------------------------------------------------
# loopgain.py: charge-pump loop gain, bandwidth and margin
# ---------------------------------------------------------------------------
"""Type-II loop with the varactor node's pole: PFD and pump Icp/2pi, filter
Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)) with Cs = C1 C2 / (C1 + C2), varactor node
1 / (1 + s Rv Cv), VCO 2 pi Kvco / s, divider 1/N.

With varactor_c = 0 the varactor node is an unloaded pole. With varactor_c > 0 its
capacitance hangs on vctrl through Rv = 1 / (2 pi varactor_pole varactor_c), and the
filter's admittance becomes s C2 + s C1 / (1 + s R C1) + s Cv / (1 + s Rv Cv). A branch
of Rb in series with Cb (the window comparators' inputs) adds s Cb / (1 + s Rb Cb)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

GRID = np.logspace(3, 10, 7001)


@dataclass(frozen=True)
class Loop:
    icp: float                      # A
    kvco: float                     # Hz/V
    r: float = 8e3
    c1: float = 27e-12
    c2: float = 1.35e-12
    n: int = 32
    varactor_pole: float = math.inf  # Hz
    varactor_c: float = 0.0          # F
    branch_r: float = 0.0            # ohm
    branch_c: float = 0.0            # F

    def __post_init__(self):
        for name in ("icp", "kvco", "r", "c1", "c2", "n", "varactor_pole"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
                raise ValueError(f"{name} = {value!r} must be a positive number")
        for name in ("icp", "kvco", "r", "c1", "c2", "n"):
            if math.isinf(getattr(self, name)):
                raise ValueError(f"{name} must be finite")
        if not (isinstance(self.varactor_c, (int, float)) and math.isfinite(self.varactor_c) and self.varactor_c >= 0):
            raise ValueError(f"varactor_c = {self.varactor_c!r} must be zero or a positive number")
        if self.varactor_c > 0 and math.isinf(self.varactor_pole):
            raise ValueError("a loaded varactor node needs a finite pole")
        for name in ("branch_r", "branch_c"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} = {value!r} must be zero or a positive number")
        if (self.branch_r > 0) != (self.branch_c > 0):
            raise ValueError("a branch needs both its R and its C")

    # -----------------------------------------------------------------------
    # Polynomials in s, highest power first
    # -----------------------------------------------------------------------
    @property
    def tau_zero(self):
        return self.r * self.c1

    @property
    def tau_varactor(self):
        return 0.0 if math.isinf(self.varactor_pole) else 1 / (2 * math.pi * self.varactor_pole)

    @property
    def tau_branch(self):
        return self.branch_r * self.branch_c

    @property
    def gain(self):
        """K of G(s) = K (1 + s R C1) / (s^2 D(s)), with Icp/2pi times 2 pi Kvco over N."""
        return self.icp * self.kvco / self.n

    def _d(self):
        """D(s) = [C2 (1 + s R C1)(1 + s Tv) + C1 (1 + s Tv) + Cv (1 + s R C1)] (1 + s Tb)
        + Cb (1 + s R C1)(1 + s Tv)."""
        zero, varactor = np.array([self.tau_zero, 1.0]), np.array([self.tau_varactor, 1.0])
        total = np.polyadd(self.c2 * np.polymul(zero, varactor), np.polyadd(self.c1 * varactor, self.varactor_c * zero))
        if self.branch_c > 0:
            total = np.polyadd(np.polymul(total, [self.tau_branch, 1.0]),
                               self.branch_c * np.polymul(zero, varactor))
        return np.trim_zeros(total, "f")

    def _n(self):
        """(1 + s R C1)(1 + s Tb)"""
        numerator = np.array([self.tau_zero, 1.0])
        if self.branch_c > 0:
            numerator = np.polymul(numerator, [self.tau_branch, 1.0])
        return numerator

    def open_loop_polynomials(self):
        numerator = self.gain * self._n()
        denominator = np.polymul(self._d(), [1.0, 0.0, 0.0])
        return numerator, denominator

    def closed_loop_polynomials(self):
        """Reference to output phase, normalised to 1 at DC (multiply by N for the VCO's phase)."""
        numerator, denominator = self.open_loop_polynomials()
        return numerator, np.polyadd(denominator, numerator)

    def error_polynomials(self):
        """Reference phase to phase error, 1 / (1 + G)."""
        numerator, denominator = self.open_loop_polynomials()
        return denominator, np.polyadd(denominator, numerator)

    # -----------------------------------------------------------------------
    # Frequency responses
    # -----------------------------------------------------------------------
    def impedance(self, s):
        """vctrl over pump current: the whole shunt network at vctrl."""
        s = np.asarray(s, complex)
        admittance = s * self.c2 + s * self.c1 / (1 + s * self.tau_zero)
        if self.varactor_c > 0:
            admittance = admittance + s * self.varactor_c / (1 + s * self.tau_varactor)
        if self.branch_c > 0:
            admittance = admittance + s * self.branch_c / (1 + s * self.tau_branch)
        return 1 / admittance

    def varactor(self, s):
        """Varactor node over vctrl."""
        return 1 / (1 + np.asarray(s, complex) * self.tau_varactor)

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        return self.icp / (2 * np.pi) * self.impedance(s) * self.varactor(s) * 2 * np.pi * self.kvco / s / self.n

    def closed_loop(self, frequency):
        """Phase transfer from reference to output, normalised to 1 at low frequency."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def error(self, frequency):
        return 1 / (1 + self.open_loop(frequency))

    # -----------------------------------------------------------------------
    # Figures
    # -----------------------------------------------------------------------
    def crossover(self):
        return brentq(lambda f: abs(self.open_loop(f)) - 1, 1e3, 1e10)

    def phase_margin(self):
        return 180 + np.degrees(np.angle(self.open_loop(self.crossover())))

    def bandwidth(self):
        """Closed-loop -3 dB frequency of the phase transfer, above the peaking."""
        level = 1 / np.sqrt(2)
        response = np.abs(self.closed_loop(GRID))
        below = np.nonzero(response < level)[0]
        if below.size == 0:
            raise ValueError("the closed loop never falls 3 dB")
        k = below[0]
        if k == 0:
            raise ValueError("the closed loop is 3 dB down at the grid's first point")
        return brentq(lambda f: abs(self.closed_loop(f)) - level, GRID[k - 1], GRID[k])

    def peaking_db(self):
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(GRID)))))

    def poles(self):
        return np.roots(self.closed_loop_polynomials()[1])

    def stable(self):
        return bool(np.all(self.poles().real < 0))

    def figures(self):
        return {"bandwidth": self.bandwidth(), "crossover": self.crossover(), "phase_margin": self.phase_margin(),
                "peaking_db": self.peaking_db()}
