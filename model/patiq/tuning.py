# ---------------------------------------------------------------------------
# tuning.py: VCO tuning curves, band coverage and Kvco
# ---------------------------------------------------------------------------
import sys
from dataclasses import dataclass

import numpy as np

from .spice import Session, SimulationError, crossings

BANDS = 16
WINDOW = (0.35, 0.80)
VMID_BELOW_VDD = 0.625

# Tail code of the bench. The technique's choose_tail_code picks the code in the loop;
# the bench holds one code at every corner so that its curves compare.
TAIL_CODE = 14

# Four points a band: the window's ends and two straddling vmid, so Kvco is a
# central difference at vmid. 64 transients take about 5 minutes a corner.
KVCO_HALF_SPAN = 0.05

# Each point starts from a 100 mV differential kick. The amplitude settles inside
# 1 ns, so 2 ns of settling and 1.6 ns (13 cycles) of measurement are enough.
SETTLE = 2.0e-9
MEASURE = 1.6e-9
MAX_STEP = 2.2e-12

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
        raise SimulationError("the tank waveform is missing or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(differential))):
        raise SimulationError("the tank waveform holds a value that is not a number")
    if not np.all(np.diff(time) > 0):
        raise SimulationError("the tank waveform's time does not rise")
    late = time >= start
    if np.count_nonzero(late) < 3:
        raise SimulationError(f"the tank waveform ends before {start:g} s")
    amplitude = 0.5 * float(np.ptp(differential[late]))
    if amplitude < LEAST_AMPLITUDE:
        raise SimulationError(f"the tank does not oscillate ({amplitude * 1e3:.1f} mV after {start:g} s)")
    edges = crossings(time, differential, 0.0)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise SimulationError(f"only {edges.size} rising zero crossings after {start:g} s")
    return Tone((edges.size - 1) / (edges[-1] - edges[0]), amplitude)


# ---------------------------------------------------------------------------
# Bench deck
# ---------------------------------------------------------------------------
def code_sources(name, code, bits, vdd):
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"{name} code {code} is outside 0..{2 ** bits - 1}")
    return [f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(bits)]


def tank_body(vdd, band, vctrl, tail, stop):
    """The VCO on its coil, loaded by the divider's inputs and the peak detector."""
    bands = " ".join(f"band{bit}" for bit in (3, 2, 1, 0))
    tails = " ".join(f"tail{bit}" for bit in (4, 3, 2, 1, 0))
    lines = [
        "* supplies and codes",
        f"vtank vddt 0 {vdd}",
        f"vsupply vdd 0 {vdd}",
        f"vvctrl vctrl 0 {vctrl:.4f}",
        f"ven en 0 {vdd}",
        *code_sources("band", band, 4, vdd),
        *code_sources("tail", tail, 5, vdd),
        "",
        "* reference currents, V/R from vdd as the bias block makes them",
        "xribias vdd ibias 0 rppd w=1e-6 l=27e-6 b=0",
        "xrdiv vdd ibias_div 0 rppd w=1e-6 l=15e-6 b=0",
        "",
        "* tank",
        "xcoil outp outn vddt coil",
        f"xvco outp outn vctrl {bands} {tails} en ibias vddt 0 vco",
        "",
        "* next stages",
        "xpeak outp outn vpk vdd 0 peak_det",
        "xdiv outp outn i ib q qb ibias_div vdd 0 cml_div2",
        "xload_i i 0 cparasitic C=8f",
        "xload_ib ib 0 cparasitic C=8f",
        "xload_q q 0 cparasitic C=8f",
        "xload_qb qb 0 cparasitic C=8f",
        "",
        f".ic v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}",
        ".options method=trap",
        f".tran {MAX_STEP:.3g} {stop:.4g} 0 {MAX_STEP:.3g}",
    ]
    return "\n".join(lines)


def tone(session, band, vctrl, tail=TAIL_CODE):
    """Frequency, differential amplitude and tank supply current of one band at one vctrl."""
    stop = SETTLE + MEASURE
    name = f"tone_b{band:02d}_t{tail:02d}_v{round(vctrl * 1000):04d}"
    result = session.run(name, tank_body(session.vdd, band, vctrl, tail, stop), probes=("v(outp)-v(outn)", "i(vtank)"))
    data = result.vectors
    found = measure_tone(data["time"], data["v(outp)-v(outn)"], SETTLE)
    late = data["time"] >= SETTLE
    found.current = -float(np.mean(data["i(vtank)"][late]))
    return found


# ---------------------------------------------------------------------------
# Curves and figures
# ---------------------------------------------------------------------------
def vctrl_points(vdd):
    vmid = vdd - VMID_BELOW_VDD
    points = np.array([WINDOW[0], vmid - KVCO_HALF_SPAN, vmid + KVCO_HALF_SPAN, WINDOW[1]])
    if not np.all(np.diff(points) > 0):
        raise ValueError(f"vmid {vmid:.3f} V leaves no room inside the window")
    return points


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
    """Spacing of each band to the next code at vmid; every code must lower the frequency."""
    centres = np.asarray(centres, float)
    steps = centres[:-1] - centres[1:]
    if np.any(steps <= 0):
        worst = int(np.argmin(steps))
        raise ValueError(f"band {worst + 1} does not lie below band {worst}")
    return steps


def figures(curves, points, vmid):
    """The bench's figures from {band: frequencies at points}; bands ascend in capacitance."""
    points = np.asarray(points, float)
    table = curves_array(curves, points)
    steps = band_steps([np.interp(vmid, points, row) for row in table])

    # coverage against the mean of a band's two spacings, overlap against the spacing it spans
    local = np.empty(table.shape[0])
    local[0], local[-1] = steps[0], steps[-1]
    local[1:-1] = 0.5 * (steps[:-1] + steps[1:])
    coverage = np.ptp(table, axis=1) / local
    overlap = (table[1:].max(axis=1) - table[:-1].min(axis=1)) / steps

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


# ---------------------------------------------------------------------------
# Simulation drivers
# ---------------------------------------------------------------------------
def band_curves(session, tail=TAIL_CODE, bands=range(BANDS), points=None):
    points = vctrl_points(session.vdd) if points is None else np.asarray(points, float)
    curves, amplitudes, currents = {}, [], []
    for band in bands:
        tones = [tone(session, band, float(vctrl), tail) for vctrl in points]
        curves[band] = [found.frequency for found in tones]
        amplitudes += [found.amplitude for found in tones]
        currents += [found.current for found in tones]
        print(f"* band {band:2d}: " + " ".join(f"{found.frequency / 1e9:.4f}" for found in tones) + " GHz, "
              + " ".join(f"{found.amplitude * 1e3:.0f}" for found in tones) + " mV", flush=True)
    return points, curves, np.array(amplitudes), np.array(currents)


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


def operating_point(session, target, tail=TAIL_CODE, refine=4, measured=None):
    """Band, vctrl and Kvco that put the VCO at target.

    The band comes from a bisection at vmid (about five points), or from measured, the
    (points, curves) pair of an earlier band_curves run. Up to refine secant steps then
    move vctrl inside the window, and Kvco is taken across the final vctrl."""
    vmid = session.vdd - VMID_BELOW_VDD
    low, high = WINDOW
    if measured is not None:
        band, vctrl = locate(*measured, target, vmid)
    else:
        band, vctrl = nearest_band(lambda code: tone(session, code, vmid, tail).frequency, target), vmid
    below, above = vctrl - KVCO_HALF_SPAN, vctrl + KVCO_HALF_SPAN
    slope = (tone(session, band, above, tail).frequency - tone(session, band, below, tail).frequency) / (above - below)
    if slope <= 0:
        raise ValueError(f"band {band} does not rise with vctrl")

    for _ in range(refine):
        found = tone(session, band, vctrl, tail)
        error = found.frequency - target
        if abs(error) < 1e-4 * target:
            break
        vctrl = float(np.clip(vctrl - error / slope, low, high))
    else:
        found = tone(session, band, vctrl, tail)
    if abs(found.frequency - target) > 1e-3 * target:
        raise ValueError(f"band {band} reaches {found.frequency / 1e9:.4f} GHz, not {target / 1e9:.4f} GHz")

    # Kvco across the final vctrl, clipped to the pump's window
    below, above = max(low, vctrl - KVCO_HALF_SPAN), min(high, vctrl + KVCO_HALF_SPAN)
    local = (tone(session, band, above, tail).frequency - tone(session, band, below, tail).frequency) / (above - below)
    return {"band": band, "vctrl": vctrl, "kvco": local, "frequency": found.frequency, "amplitude": found.amplitude}


def main():
    session = Session.from_environment()
    vdd = session.vdd
    vmid = vdd - VMID_BELOW_VDD
    # the amplitude budget picks the tail code at this corner
    from .technique import choose_tail_code
    tail = choose_tail_code(session)
    points, curves, amplitudes, currents = band_curves(session, tail)
    result = figures(curves, points, vmid)
    np.savetxt(session.folder / "tuning_curves.dat", np.column_stack([points, *(curves[band] for band in sorted(curves))]),
               header="vctrl_v " + " ".join(f"band{band:02d}_hz" for band in sorted(curves)))

    print(f"tail_code = {tail}")
    print(f"vctrl_points = {points.size}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"vdiff_min_mv = {amplitudes.min() * 1e3:.1f}")
    print(f"vdiff_max_mv = {amplitudes.max() * 1e3:.1f}")
    print(f"tank_power_min_mw = {currents.min() * vdd * 1e3:.3f}")
    print(f"tank_power_max_mw = {currents.max() * vdd * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"tuning: {failure}", file=sys.stderr)
        sys.exit(1)
