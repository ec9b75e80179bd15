# ---------------------------------------------------------------------------
# tuning.py: tuning bench, every band over the pump's window
# ---------------------------------------------------------------------------
import sys

import numpy as np

from patiq.tuning import BANDS, figures, locate, measure_tone, nearest_band

from .spice import Session, SimulationError
from .tank import VMID_BELOW_VDD, WINDOW, tank_body
from .technique import choose_tail_code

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


# ---------------------------------------------------------------------------
# One point
# ---------------------------------------------------------------------------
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


def vctrl_points(vdd):
    vmid = vdd - VMID_BELOW_VDD
    points = np.array([WINDOW[0], vmid - KVCO_HALF_SPAN, vmid + KVCO_HALF_SPAN, WINDOW[1]])
    if not np.all(np.diff(points) > 0):
        raise ValueError(f"vmid {vmid:.3f} V leaves no room inside the window")
    return points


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
