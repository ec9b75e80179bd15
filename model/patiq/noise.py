# ---------------------------------------------------------------------------
# noise.py: loop-shaped phase noise, jitter and reference spur
# ---------------------------------------------------------------------------
"""Every density here is single-sideband L(f) in dBc/Hz or a one-sided S_phi(f) = 2 L(f)
in rad^2/Hz. Phase is taken at the 4 GHz output, half the oscillator's phase, so every
oscillator-referred density is 6 dB lower there. Jitter in seconds is the same at either."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
OUTPUT_DIVIDE = 2
JITTER_BAND = (10e3, 100e6)
POINTS_PER_DECADE = 200


# ---------------------------------------------------------------------------
# Conversions
# ---------------------------------------------------------------------------
def _table(offsets, values, what):
    try:
        offsets, values = np.asarray(offsets, float), np.asarray(values, float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a table of numbers") from None
    if offsets.ndim != 1 or offsets.shape != values.shape or offsets.size < 2:
        raise ValueError(f"{what} needs two offsets or more, each with one value")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise ValueError(f"{what} holds a value that is not a number")
    if np.any(offsets <= 0) or not np.all(np.diff(offsets) > 0):
        raise ValueError(f"{what}: offsets must be positive and rise")
    return offsets, values


def density(dbc_hz):
    """S_phi in rad^2/Hz from L in dBc/Hz."""
    return 2 * 10 ** (np.asarray(dbc_hz, float) / 10)


def dbc_hz(s_phi):
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


def interpolate_dbc(offsets, table_offsets, table_dbc):
    """L(f) between table points, linear in log frequency, extended by the end slopes."""
    table_offsets, table_dbc = _table(table_offsets, table_dbc, "the phase-noise table")
    logs = np.log10(table_offsets)
    wanted = np.log10(np.asarray(offsets, float))
    inside = np.interp(wanted, logs, table_dbc)
    low_slope = (table_dbc[1] - table_dbc[0]) / (logs[1] - logs[0])
    high_slope = (table_dbc[-1] - table_dbc[-2]) / (logs[-1] - logs[-2])
    inside = np.where(wanted < logs[0], table_dbc[0] + low_slope * (wanted - logs[0]), inside)
    return np.where(wanted > logs[-1], table_dbc[-1] + high_slope * (wanted - logs[-1]), inside)


def offsets_grid(band=JITTER_BAND):
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is not a rising pair of positive frequencies")
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), max(2, int(round(decades * POINTS_PER_DECADE)) + 1))


def integrate(offsets, s_phi, band=JITTER_BAND):
    """Integral of S_phi (rad^2) over band, by the trapezoid in log frequency."""
    offsets, s_phi = _table(offsets, s_phi, "the density")
    if np.any(s_phi < 0):
        raise ValueError("a noise density is negative")
    low, high = band
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise ValueError(f"the density covers {offsets[0]:g} to {offsets[-1]:g} Hz, not {low:g} to {high:g} Hz")
    grid = offsets_grid(band)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(s_phi, 1e-300))))
    return float(np.trapezoid(values * grid, np.log(grid)))


def jitter(offsets, s_phi, carrier, band=JITTER_BAND):
    """Rms jitter in seconds of a carrier with phase density S_phi."""
    if not carrier > 0:
        raise ValueError(f"carrier {carrier!r} must be a positive frequency")
    return math.sqrt(integrate(offsets, s_phi, band)) / (2 * math.pi * carrier)


# ---------------------------------------------------------------------------
# Sources shaped by the loop, at the output
# ---------------------------------------------------------------------------
@dataclass
class Sources:
    """Open-loop sources. VCO and output floor are oscillator- and output-referred L tables;
    reference and divider are L at the reference; pump is its current density in A^2/Hz
    while on, with the share of each reference cycle it is on."""

    vco_offsets: np.ndarray
    vco_dbc_hz: np.ndarray
    pump_offsets: np.ndarray
    pump_a2_hz: np.ndarray
    pump_duty: float
    reference_dbc_hz: float = -150.0
    divider_dbc_hz: float = -150.0
    output_dbc_hz: float = -150.0
    temperature_c: float = 27.0


def shaped(loop, sources, offsets=None):
    """{source: S_phi at the output in rad^2/Hz} over offsets, with the offsets."""
    offsets = offsets_grid() if offsets is None else np.asarray(offsets, float)
    if not 0 < sources.pump_duty <= 1:
        raise ValueError(f"the pump's duty {sources.pump_duty!r} is not a share of the cycle")
    s = 2j * np.pi * offsets
    closed = np.abs(loop.closed_loop(offsets)) ** 2
    error = np.abs(loop.error(offsets)) ** 2
    output = loop.n / OUTPUT_DIVIDE

    # a current into vctrl, to oscillator phase, closed
    to_vctrl = loop.impedance(s) * loop.varactor(s) * 2 * np.pi * loop.kvco / s * loop.error(offsets)
    # the series resistor's voltage reaches vctrl through Z over its own branch
    branch = loop.r + 1 / (s * loop.c1)
    resistor = 4 * BOLTZMANN * (sources.temperature_c + 273.15) * loop.r
    pump_offsets, pump = _table(sources.pump_offsets, sources.pump_a2_hz, "the pump's noise")
    pump_density = np.exp(np.interp(np.log(offsets), np.log(pump_offsets), np.log(np.maximum(pump, 1e-300))))

    return offsets, {
        "vco": density(interpolate_dbc(offsets, sources.vco_offsets, sources.vco_dbc_hz)) * error / OUTPUT_DIVIDE ** 2,
        "pump": pump_density * sources.pump_duty * np.abs(to_vctrl) ** 2 / OUTPUT_DIVIDE ** 2,
        "filter": resistor * np.abs(to_vctrl / branch) ** 2 / OUTPUT_DIVIDE ** 2,
        "reference": density(sources.reference_dbc_hz) * output ** 2 * closed,
        "divider": density(sources.divider_dbc_hz) * output ** 2 * closed,
        "output": density(sources.output_dbc_hz) * np.ones_like(offsets),
    }


def jitter_budget(loop, sources, carrier, band=JITTER_BAND):
    """{source: rms jitter in s} and the total, at the output carrier."""
    offsets, terms = shaped(loop, sources, offsets_grid(band))
    found = {name: jitter(offsets, value, carrier, band) for name, value in terms.items()}
    found["total"] = math.sqrt(sum(value ** 2 for value in found.values()))
    return found


# ---------------------------------------------------------------------------
# Reference spur
# ---------------------------------------------------------------------------
def spur_dbc(kvco, ripple, reference, divide=OUTPUT_DIVIDE):
    """Sideband at the reference offset from a sinusoidal vctrl ripple of peak amplitude ripple
    (narrowband FM, beta = Kvco A / fref), at the oscillator divided by divide."""
    for name, value in (("kvco", kvco), ("ripple", ripple), ("reference", reference), ("divide", divide)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} must be a positive number")
    beta = kvco * ripple / reference / divide
    if beta > 0.2:
        raise ValueError(f"a modulation index of {beta:.3f} is outside the narrowband estimate")
    return 20 * math.log10(beta / 2)


def ripple_from_charge(loop, charge, reference):
    """Peak fundamental at the varactor node of a charge delivered once a reference cycle.

    A short pulse train of charge q at rate fref has a fundamental of 2 q fref."""
    if not (math.isfinite(charge) and charge > 0):
        raise ValueError(f"charge {charge!r} must be a positive number")
    s = 2j * math.pi * reference
    return float(2 * charge * reference * abs(loop.impedance(s) * loop.varactor(s)))
