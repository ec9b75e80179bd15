# ---------------------------------------------------------------------------
# technique.py: tank amplitude set against AM-to-PM conversion
# ---------------------------------------------------------------------------
# Method from "Design Issues of LC Tuned Oscillators for Integrated Transceivers":
# the single-sideband expression (section II, eq. 1), Q_T from the in-phase current
# of the transconductor (section IV), and K_am/pm with C_eff from the period
# (section V, eqs. 6 and 7). Bias against phase noise follows "The Design of
# 2.4-GHz CMOS LC-Tank Oscillators" (sections 4 and 5).
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
HARMONICS = 9
SAMPLES = 256

# The pair's own channel noise is taken as F = 1 in eq. 1. It is an assumption,
# not an extraction, and the tank term moves by 10*log10((1 + F) / 2) with it.
NOISE_FACTOR = 1.0

# At the bench's 1.25 ps step the pair's in-phase current, and with it the loss of the rest
# of the tank, reads up to 3e-4 of itself low (runs at 0.625 and 0.3125 ps, extrapolated to
# zero step). A gate conductance below that share of the tank's is no loss, whatever its sign.
GATE_RESOLUTION = 3e-4


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _vector(values, what, size=None, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a list of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{what} needs {least} values or more")
    if size is not None and array.size != size:
        raise ValueError(f"{what} holds {array.size} values, not {size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds a value that is not a number")
    return array


def _positive(value, what, infinite=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number") from None
    if math.isnan(value) or value <= 0 or (math.isinf(value) and not infinite):
        raise ValueError(f"{what} must be a positive number, not {value}")
    return value


def _waveform(time, *signals):
    time = _vector(time, "time", least=3)
    if not np.all(np.diff(time) > 0):
        raise ValueError("time does not rise strictly")
    return time, [_vector(signal, "signal", size=time.size) for signal in signals]


# ---------------------------------------------------------------------------
# C_eff and K_am/pm
# ---------------------------------------------------------------------------
def effective_capacitance(frequency, inductance):
    """C_eff from w0 = 1/sqrt(L*C_eff), for one frequency or an array of them."""
    inductance = _positive(inductance, "inductance")
    frequency = _vector(np.atleast_1d(frequency), "frequency")
    if np.any(frequency <= 0):
        raise ValueError("a frequency is not positive")
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    return capacitance if capacitance.size > 1 else float(capacitance[0])


def local_fit(x, y, degree=2, span=5, at=None):
    """Value and slope of y at each point of at (default x), from a polynomial through the
    span nearest points of x."""
    x = _vector(x, "x", least=degree + 1)
    y = _vector(y, "y", size=x.size)
    at = x if at is None else _vector(at, "at")
    if np.unique(x).size < degree + 1:
        raise ValueError(f"a fit of degree {degree} needs {degree + 1} distinct points")
    span = max(span, degree + 1)
    value, slope = np.empty_like(at), np.empty_like(at)
    for index, centre in enumerate(at):
        near = np.argsort(np.abs(x - centre), kind="stable")[:span]
        if np.unique(x[near]).size < degree + 1:
            raise ValueError(f"the points near {centre:g} repeat")
        fit = np.polynomial.Polynomial.fit(x[near], y[near], degree)
        value[index], slope[index] = fit(centre), fit.deriv()(centre)
    return value, slope


def _sweep(amplitude, capacitance, quality, degree):
    amplitude = _vector(amplitude, "amplitude", least=degree + 1)
    capacitance = _vector(capacitance, "capacitance", size=amplitude.size)
    quality = np.broadcast_to(np.asarray(quality, dtype=float), amplitude.shape)
    if np.any(amplitude <= 0) or np.any(capacitance <= 0) or not np.all(quality > 0):
        raise ValueError("amplitude, capacitance and Q must be positive")
    return amplitude, capacitance, quality


def am_to_pm(amplitude, capacitance, quality, degree=2, span=5):
    """K_am/pm = Q*(dC_eff/dA0)*A0/C_eff at each amplitude, from a local polynomial fit."""
    amplitude, capacitance, quality = _sweep(amplitude, capacitance, quality, degree)
    fitted, slope = local_fit(amplitude, capacitance, degree, span)
    return quality * slope * amplitude / fitted


def am_to_pm_bound(amplitude, capacitance, quality, degree=2, span=5):
    """K_am/pm of largest magnitude within half the spacing to each neighbouring amplitude.

    K_am/pm can pass through zero between two codes, and a code that lands on the null
    would show no tail noise at all. The trim ends within a code of its target, so the
    tail term takes the worst K_am/pm over that interval."""
    amplitude, capacitance, quality = _sweep(amplitude, capacitance, quality, degree)
    order = np.argsort(amplitude, kind="stable")
    ranked = amplitude[order]
    middle = 0.5 * (ranked[:-1] + ranked[1:])
    lower = np.concatenate([ranked[:1], middle])
    upper = np.concatenate([middle, ranked[-1:]])

    bound = np.empty_like(amplitude)
    for rank, index in enumerate(order):
        probe = np.array([lower[rank], ranked[rank], upper[rank]])
        fitted, slope = local_fit(amplitude, capacitance, degree, span, at=probe)
        ratio = slope * probe / fitted
        bound[index] = quality[index] * ratio[np.argmax(np.abs(ratio))]
    return bound


# ---------------------------------------------------------------------------
# Q_T from the in-phase current
# ---------------------------------------------------------------------------
def harmonics(time, signal, period, count=HARMONICS):
    """Complex amplitudes c[k], k = 0..count, of the whole cycles that end at the last sample.

    The signal is Re(sum c[k] exp(j*k*w*t)) with t counted from the window's start."""
    time, (signal,) = _waveform(time, signal)
    period = _positive(period, "period")
    cycles = int((time[-1] - time[0]) / period)
    if cycles < 1:
        raise ValueError("the record is shorter than one period")

    grid = time[-1] - cycles * period + np.arange(cycles * SAMPLES) * period / SAMPLES
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) / grid.size
    amplitudes = spectrum[np.arange(count + 1) * cycles].copy()
    amplitudes[1:] *= 2
    return amplitudes


def in_phase(time, voltage, current, period, count=HARMONICS):
    """Carrier amplitude and the in-phase part a[k] of each current harmonic, k = 1..count.

    Harmonic k is projected on cos(k*theta), theta being the carrier's phase, so that it
    shares the carrier's zero crossings."""
    carrier = harmonics(time, voltage, period, count)[1]
    if abs(carrier) == 0:
        raise ValueError("the voltage has no fundamental")
    order = np.arange(1, count + 1)
    parts = harmonics(time, current, period, count)[1:]
    return abs(carrier), np.real(parts * np.exp(-1j * order * np.angle(carrier)))


def _cycle(time, voltage, current, period, count):
    amplitude, parts = in_phase(time, voltage, current, period, count)
    phase = 2 * math.pi * (np.arange(SAMPLES) + 0.5) / SAMPLES
    carrier = amplitude * np.cos(phase)
    loss = np.cos(np.outer(phase, np.arange(1, count + 1))) @ parts
    return phase, carrier, loss


def input_resistance(time, voltage, current, period, count=HARMONICS):
    """R_IN over one cycle: the carrier over the in-phase current, on a grid of carrier phase."""
    phase, carrier, loss = _cycle(time, voltage, current, period, count)
    return phase, carrier / loss


def mean_input_resistance(time, voltage, current, period, count=HARMONICS, weighting="power"):
    """<R_IN>, the average of R_IN over the cycle.

    Weighting "time" is the plain time average of section IV. Weighting "power" averages
    1/R_IN with the carrier's power as weight, so the result draws the same power from the
    carrier as R_IN(t) does. The latter has no pole, and it is what the loaded Q needs."""
    if weighting not in ("time", "power"):
        raise ValueError(f"no weighting {weighting!r}: use 'time' or 'power'")
    phase, carrier, loss = _cycle(time, voltage, current, period, count)
    if weighting == "power":
        return float(np.mean(carrier ** 2) / np.mean(carrier * loss))

    # Near the carrier's zero crossings R_IN tends to 0/0 and may take either sign
    # harmlessly. Elsewhere a negative value means the in-phase current passes zero,
    # so R_IN has a pole and its time average is meaningless.
    resistance = carrier / loss
    away = np.abs(np.cos(phase)) > 0.1
    if np.any(resistance[away] <= 0):
        raise ValueError("the in-phase current opposes the carrier over part of the cycle")
    return float(np.mean(resistance))


def parallel_resistance(time, voltage, current, period):
    """Signed resistance that draws the current's in-phase fundamental (negative: it supplies)."""
    amplitude, parts = in_phase(time, voltage, current, period, count=1)
    if parts[0] == 0:
        raise ValueError("the current has no in-phase fundamental")
    return float(amplitude / parts[0])


def gate_resistance(resistance, load, resolution=GATE_RESOLUTION):
    """<R_IN> as the budget takes it, against the rest of the tank's parallel resistance.

    A conductance 1/<R_IN> within resolution/load of zero is no loss and gives inf. A negative
    one beyond it means the gates supply the tank, and is refused."""
    load = _positive(load, "tank load")
    resolution = _positive(resolution, "resolution")
    try:
        resistance = float(resistance)
    except (TypeError, ValueError):
        raise ValueError("<R_IN> is not a number") from None
    if math.isnan(resistance) or resistance == 0:
        raise ValueError(f"<R_IN> must be a number other than zero, not {resistance}")

    share = load / resistance
    if abs(share) < resolution:
        return math.inf
    if share < 0:
        raise ValueError(f"<R_IN> of {resistance:.4g} ohm supplies {-share:.2g} of the tank's loss, "
                         f"beyond the resolution of {resolution:g}")
    return resistance


def transconductor_q(resistance, frequency, inductance):
    """Q_T = <R_IN>/(w0*L), equal to the w0*<R_IN>*C of section IV at resonance; inf for no loss."""
    resistance = _positive(resistance, "<R_IN>", infinite=True)
    return resistance / (2 * math.pi * _positive(frequency, "frequency") * _positive(inductance, "inductance"))


def loaded_q(*qualities):
    """Q of parallel losses, each given as its own Q (inf for no loss)."""
    if not qualities:
        raise ValueError("no Q given")
    loss = sum(1 / _positive(quality, "Q", infinite=True) for quality in qualities)
    if loss == 0:
        raise ValueError("every Q given is infinite")
    return 1 / loss


# ---------------------------------------------------------------------------
# Phase-noise terms
# ---------------------------------------------------------------------------
def tank_noise(amplitude, capacitance, frequency, quality, temperature, offset=OFFSET,
               noise_factor=NOISE_FACTOR):
    """SSCR of eq. 1, as a ratio: (1/2)*(kT/C)*(w0/Q)*(1+F)/(A0^2/2)/alpha^2."""
    amplitude = _positive(amplitude, "amplitude")
    capacitance = _positive(capacitance, "capacitance")
    omega = 2 * math.pi * _positive(frequency, "frequency")
    alpha = 2 * math.pi * _positive(offset, "offset")
    kelvin = _positive(temperature + 273.15, "temperature")
    if noise_factor < 0:
        raise ValueError("the noise factor is negative")
    thermal = BOLTZMANN * kelvin / capacitance * omega / _positive(quality, "Q")
    return 0.5 * thermal * (1 + noise_factor) / (amplitude ** 2 / 2) / alpha ** 2


def tail_noise(amplitude, frequency, kampm, quality, slope, density, offset=OFFSET):
    """SSCR of the tail noise converted through the varactors, as a ratio.

    From eq. 6 and w0 = 1/sqrt(L*C_eff), dw/w0 = -(K_am/pm/2Q)*dA/A0, and the tail moves
    the amplitude by dA = slope*dI, so S_phi = (w0*K_am/pm/2Q)^2*S_A/alpha^2 and the
    single sideband is half of it. With A0 = R*i1 this is section V's rule of K_am/pm^2
    times the tank's shaping applied to the AM noise current."""
    amplitude = _positive(amplitude, "amplitude")
    omega = 2 * math.pi * _positive(frequency, "frequency")
    alpha = 2 * math.pi * _positive(offset, "offset")
    if not math.isfinite(kampm) or not math.isfinite(slope):
        raise ValueError("K_am/pm and the amplitude slope must be numbers")
    if density < 0 or not math.isfinite(density):
        raise ValueError("the tail noise density must be a number of zero or more")
    fractional = (slope / amplitude) ** 2 * density
    shift = omega * kampm / (2 * _positive(quality, "Q"))
    return 0.5 * shift ** 2 * fractional / alpha ** 2


def decibels(ratio):
    return 10 * math.log10(_positive(ratio, "noise ratio"))


# ---------------------------------------------------------------------------
# Budget over the tail codes
# ---------------------------------------------------------------------------
@dataclass
class Point:
    """One tail code, simulated at the corner."""

    code: int
    current: float       # tail current, A
    frequency: float     # Hz
    amplitude: float     # differential fundamental, V peak
    resistance: float    # <R_IN> of the pair's gates, ohm
    load: float          # parallel resistance of the rest of the tank, ohm
    density: float       # tail current noise at the offset, A^2/Hz
    timed: float = math.nan    # plain time average of R_IN, nan where it has a pole
    drift: float = 0.0         # amplitude change over the analysed window, relative


@dataclass
class Row:
    code: int
    current: float
    frequency: float
    amplitude: float
    capacitance: float
    kampm: float
    bound: float
    qt: float
    qtank: float
    quality: float
    tank: float
    tail: float
    point: Point = None

    @property
    def total(self):
        return self.tank + self.tail


def budget(points, inductance, temperature, offset=OFFSET, noise_factor=NOISE_FACTOR, degree=2, span=5,
           resolution=GATE_RESOLUTION):
    """Rows of tank and tail noise for each point, K_am/pm and dA0/dI from local fits over the sweep."""
    points = sorted(points, key=lambda point: point.current)
    if len(points) < degree + 1:
        raise ValueError(f"the budget needs {degree + 1} oscillating codes or more, not {len(points)}")
    current = _vector([point.current for point in points], "tail current")
    if np.unique(current).size != current.size:
        raise ValueError("two codes give one tail current")
    frequency = _vector([point.frequency for point in points], "frequency")
    amplitude = _vector([point.amplitude for point in points], "amplitude")

    capacitance = np.atleast_1d(effective_capacitance(frequency, inductance))
    qt = []
    for point in points:
        try:
            gate = gate_resistance(point.resistance, point.load, resolution)
        except ValueError as error:
            raise ValueError(f"tail code {point.code}: {error}") from None
        qt.append(transconductor_q(gate, point.frequency, inductance))
    qt = np.array(qt)
    qtank = np.array([transconductor_q(point.load, point.frequency, inductance) for point in points])
    quality = np.array([loaded_q(*pair) for pair in zip(qtank, qt)])
    kampm = am_to_pm(amplitude, capacitance, quality, degree, span)
    bound = am_to_pm_bound(amplitude, capacitance, quality, degree, span)
    slope = local_fit(current, amplitude, degree, span)[1]

    rows = []
    for index, point in enumerate(points):
        rows.append(Row(
            code=point.code, current=point.current, frequency=point.frequency, amplitude=point.amplitude,
            capacitance=capacitance[index], kampm=kampm[index], bound=bound[index], qt=qt[index],
            qtank=qtank[index],
            quality=quality[index],
            tank=tank_noise(point.amplitude, capacitance[index], point.frequency, quality[index], temperature,
                            offset, noise_factor),
            tail=tail_noise(point.amplitude, point.frequency, bound[index], quality[index], slope[index],
                            point.density, offset),
            point=point))
    return rows


def choose(rows, most=math.inf):
    """The row with the least total noise among those drawing at most `most` amperes; a tie
    goes to the lower code."""
    if not rows:
        raise ValueError("no code to choose from")
    allowed = [row for row in rows if row.current <= most]
    if not allowed:
        raise ValueError(f"no code draws {most * 1e3:.3g} mA or less")
    return min(allowed, key=lambda row: (row.total, row.code))
