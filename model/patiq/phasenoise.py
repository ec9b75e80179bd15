# ---------------------------------------------------------------------------
# phasenoise.py: impulse sensitivity and cyclostationary phase noise
# ---------------------------------------------------------------------------
# Method of "A General Theory of Phase Noise in Electrical Oscillators": the phase
# shift of a small charge kick gives the impulse sensitivity function (ISF), and a
# source's noise, taken at the cycle's bias points as a noise modulating function,
# is weighted by it. White noise enters through the rms of the effective ISF and
# low-frequency noise through its mean, which sets the 1/f^3 corner.
import math
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError, crossings

BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _array(values, what, least=1, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not an array of numbers") from None
    if array.size < least:
        raise MeasurementError(f"{what} needs {least} values or more")
    if shape is not None and array.shape != shape:
        raise MeasurementError(f"{what} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} holds a value that is not a number")
    return array


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{what} must be positive, not {value}")
    return value


# ---------------------------------------------------------------------------
# ISF from one transient with kicks
# ---------------------------------------------------------------------------
@dataclass
class Kicks:
    phases: np.ndarray       # carrier phase at each kick, rad, 0 at the rising zero crossing
    sensitivity: np.ndarray  # settled phase advance per unit charge, rad/C
    period: float            # s
    origin: float            # start of the last whole cycle before the first kick, s
    residual: float          # rms of the crossing fit, s


def kick_response(time, differential, kick_times, charge, settle_cycles=8, drift=3, guard=1e-12):
    """Phase shift of each kick, read from the zero crossings once it has settled.

    Rising crossings are fitted as t_n = a_s + P(n), one offset a_s for every stretch
    between kicks and one polynomial P (the period and its slow drift) for the whole run.
    A kick's phase shift is the step between the offsets on either side, counted positive
    when the crossings come early. origin is the rising crossing that starts the last whole
    cycle before the first kick, and period the period there."""
    time = _array(time, "time", least=3)
    differential = _array(differential, "the tank voltage", shape=time.shape)
    kick_times = np.sort(_array(kick_times, "kick times"))
    charge = float(charge)
    if not math.isfinite(charge) or charge == 0:
        raise MeasurementError("the kick charge must be a nonzero number")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not rise strictly")
    if kick_times[0] <= time[0] or kick_times[-1] >= time[-1]:
        raise MeasurementError("a kick lies outside the run")

    edges = crossings(time, differential, 0.0)
    if edges.size < 4:
        raise MeasurementError(f"only {edges.size} rising zero crossings: the tank does not oscillate")
    rough = float(np.median(np.diff(edges)))
    index = np.arange(edges.size)

    # stretch s holds the crossings after settle_cycles past kick s-1 and before kick s
    bounds = np.concatenate([[-np.inf], kick_times, [np.inf]])
    members = []
    for stretch in range(kick_times.size + 1):
        start = bounds[stretch] + (settle_cycles * rough if stretch else 0.0)
        chosen = (edges > start + guard) & (edges < bounds[stretch + 1] - guard)
        if np.count_nonzero(chosen) < 3:
            raise MeasurementError(f"stretch {stretch} holds fewer than three settled cycles; space the kicks wider")
        members.append(chosen)

    # one offset a stretch, and a period with a slow polynomial drift shared by all
    used = np.any(members, axis=0)
    scale = max(index[used].max(), 1)
    columns = [chosen[used].astype(float) for chosen in members]
    columns += [(index[used] / scale) ** power for power in range(1, drift + 2)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, edges[used], rcond=None)
    offsets = solution[:len(members)]
    residual = math.sqrt(np.mean((basis @ solution - edges[used]) ** 2))
    slope = np.polynomial.Polynomial(np.concatenate([[0.0], solution[len(members):]])).deriv()

    # local period, and the kick's phase from the crossing before it
    drift_part = np.polynomial.Polynomial(np.concatenate([[0.0], solution[len(members):]]))
    count = np.interp(kick_times, edges, index)
    periods = drift_part.deriv()(count / scale) / scale
    before = np.floor(count)
    previous = offsets[:-1] + drift_part(before / scale)
    phases = np.mod(2 * math.pi * (kick_times - previous) / periods, 2 * math.pi)
    shift = -2 * math.pi * np.diff(offsets) / periods

    # last whole unkicked cycle, for the bias points
    first = before[0] - 1
    return Kicks(phases=phases, sensitivity=shift / charge, period=float(periods[0]),
                 origin=float(offsets[0] + drift_part(first / scale)), residual=float(residual))


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series [c0, a1, b1, a2, b2, ...] of values(phase)."""
    phases = _array(phases, "phases")
    values = _array(values, "values", shape=phases.shape)
    if phases.size < 2 * harmonics + 2:
        raise MeasurementError(f"{phases.size} points cannot fit {harmonics} harmonics")
    basis = _basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    coefficients = np.asarray(coefficients, float)
    return _basis(np.asarray(phases, float), (coefficients.size - 1) // 2) @ coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def normalised_isf(sensitivity, capacitance, amplitude):
    """Gamma = sensitivity * q_max, with q_max = C * A0 of the differential tank."""
    return np.asarray(sensitivity, float) * _positive(capacitance, "capacitance") * _positive(amplitude, "amplitude")


# ---------------------------------------------------------------------------
# Noise of the cycle's sources
# ---------------------------------------------------------------------------
@dataclass
class Source:
    """One noise generator at the phase grid.

    white: density injected across the tank at the carrier (A^2/Hz), one a phase.
    low: density at each offset (A^2/Hz), shape (phases, offsets).
    sign: signed low-frequency transfer of the generator at each phase, or None when
    unknown, in which case its mean term is bounded by |ISF| (an upper bound)."""

    name: str
    group: str
    white: np.ndarray
    low: np.ndarray
    sign: np.ndarray = None


def source_terms(isf, source, offsets):
    """(1/f^2 part, 1/f^3 part) of the single-sideband phase noise, as ratios at each offset."""
    isf = _array(isf, "ISF")
    offsets = _array(offsets, "offsets")
    if np.any(offsets <= 0):
        raise MeasurementError("an offset is not positive")
    white = _array(source.white, f"{source.name} white density", shape=isf.shape)
    low = _array(source.low, f"{source.name} density", shape=(isf.size, offsets.size))
    if np.any(white < 0) or np.any(low < 0):
        raise MeasurementError(f"{source.name} has a negative density")

    omega = 2 * math.pi * offsets
    rms = np.mean(isf ** 2 * white)
    excess = np.sqrt(np.clip(low - white[:, None], 0, None))
    if source.sign is None:
        mean = np.mean(np.abs(isf)[:, None] * excess, axis=0)
    else:
        sign = np.sign(_array(source.sign, f"{source.name} sign", shape=isf.shape))
        mean = np.mean((isf * sign)[:, None] * excess, axis=0)
    return 0.5 * rms / omega ** 2, 0.5 * mean ** 2 / omega ** 2


def stationary_term(isf, density, offsets):
    """Single sideband of a stationary white source across the tank (the coil's loss)."""
    isf = _array(isf, "ISF")
    offsets = _array(offsets, "offsets")
    density = float(density)
    if not math.isfinite(density) or density < 0:
        raise MeasurementError("the tank loss density must be a number of zero or more")
    return 0.5 * np.mean(isf ** 2) * density / (2 * math.pi * offsets) ** 2


def tuning_term(kvco, density, offsets):
    """Single sideband of voltage noise at the varactors' control node (V^2/Hz at each offset)."""
    offsets = _array(offsets, "offsets")
    density = _array(np.broadcast_to(density, offsets.shape), "control node density")
    if not math.isfinite(kvco):
        raise MeasurementError("Kvco is not a number")
    return 0.5 * kvco ** 2 * density / offsets ** 2


def thermal_density(conductance, temperature):
    """4kTG of a passive loss, A^2/Hz."""
    return 4 * BOLTZMANN * (temperature + 273.15) * float(conductance)


def flicker_corner(offsets, white, low):
    """Offset where the 1/f^3 part meets the 1/f^2 part, from the lowest offset where both exist."""
    offsets, white, low = (np.asarray(values, float) for values in (offsets, white, low))
    usable = (white > 0) & (low > 0)
    if not np.any(usable):
        return 0.0
    first = np.argmax(usable)
    return float(offsets[first] * low[first] / white[first])


def decibels(ratio):
    ratio = np.asarray(ratio, float)
    if np.any(ratio <= 0) or not np.all(np.isfinite(ratio)):
        raise MeasurementError("a noise ratio is not positive")
    return 10 * np.log10(ratio)
