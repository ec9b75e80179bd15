# ---------------------------------------------------------------------------
# tuning.py: tuning bench, every band over the pump's window
# ---------------------------------------------------------------------------
import numpy as np

from patiq.tuning import BANDS, figures

from .blocks import AMP_CODE, KVCO_HALF_SPAN, VMID, WINDOW, tone, tone_series, trim_targets, trimmed_tails
from .spice import Session, command, side_by_side


# Four points a band: the window's ends and two straddling vmid, so Kvco is a
# central difference at vmid. 64 transients take about 5 minutes a corner.
def vctrl_points(vmid=VMID):
    points = np.array([WINDOW[0], vmid - KVCO_HALF_SPAN, vmid + KVCO_HALF_SPAN, WINDOW[1]])
    if not np.all(np.diff(points) > 0):
        raise ValueError(f"vmid {vmid:.3f} V leaves no room inside the window")
    return points


# ---------------------------------------------------------------------------
# Simulation drivers
# ---------------------------------------------------------------------------
def band_curves(session, tails, bands=range(BANDS), points=None):
    """Every band over the points at its own tail code (tails: {band: code})."""
    points = vctrl_points() if points is None else np.asarray(points, float)
    curves, amplitudes, currents = {}, [], []
    series = side_by_side(lambda band: tone_series(session, band, points, tails[band]), bands)
    for band, tones in zip(bands, series):
        curves[band] = [found.frequency for found in tones]
        amplitudes += [found.amplitude for found in tones]
        currents += [found.current for found in tones]
        print(f"* band {band:2d} tail {tails[band]:2d}: " + " ".join(f"{found.frequency / 1e9:.4f}" for found in tones) + " GHz, "
              + " ".join(f"{found.amplitude * 1e3:.0f}" for found in tones) + " mV", flush=True)
    return points, curves, np.array(amplitudes), np.array(currents)


# ---------------------------------------------------------------------------
# Temperature drift of the locked vctrl
# ---------------------------------------------------------------------------
# The band search runs at vmid at one end of the range; the loop then holds the same
# band and frequency while the die moves to the other end.
TEMPERATURES = (-40.0, 125.0)
DRIFT_BANDS = (0, 8, 15)


def lock_vctrl(session, band, target, tail, temperature, start=VMID, steps=6):
    """vctrl that puts one band at target, by secant steps from start (may leave the window)."""
    vctrl, found = start, tone(session, band, start, tail, temperature).frequency
    other = start + KVCO_HALF_SPAN
    before = tone(session, band, other, tail, temperature).frequency
    for _ in range(steps):
        if abs(found - target) < 2e-5 * target:
            return vctrl
        if before == found:
            raise ValueError(f"band {band} does not move with vctrl at {temperature:g} C")
        vctrl, other, before = vctrl - (found - target) * (vctrl - other) / (found - before), vctrl, found
        found = tone(session, band, vctrl, tail, temperature).frequency
    if abs(found - target) > 1e-4 * target:
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz at {temperature:g} C")
    return vctrl


def temperature_drift(session, tails, bands=DRIFT_BANDS, ends=TEMPERATURES):
    """{(band, calibrated, operated): vctrl change in V}, for a lock taken at vmid at either end.

    Each band runs at its tail code of tails ({band: code}) at both ends."""
    # bands side by side; a band's two cases share tone names, so they run in turn
    def moved(band):
        found = {}
        for calibrated, operated in (ends, ends[::-1]):
            target = tone(session, band, VMID, tails[band], calibrated).frequency
            found[band, calibrated, operated] = lock_vctrl(session, band, target, tails[band], operated) - VMID
        return found

    drift = {}
    for found in side_by_side(moved, bands):
        drift.update(found)
    for (band, calibrated, operated), change in drift.items():
        print(f"* band {band:2d}: locked at vmid at {calibrated:g} C, {change * 1e3:+.1f} mV at {operated:g} C",
              flush=True)
    return drift


def worst_drift(drift):
    """Key and size of the largest vctrl change in a temperature_drift result."""
    if not drift:
        raise ValueError("no drift to judge")
    worst = max(drift, key=lambda key: abs(drift[key]))
    return worst, abs(drift[worst])


def main():
    session = Session.from_environment()
    vdd = session.vdd
    vmid = VMID
    # each band at the tail code that the amplitude trim leaves there
    target = trim_targets(session)[AMP_CODE]
    tails = trimmed_tails(session, target)
    points, curves, amplitudes, currents = band_curves(session, tails)
    result = figures(curves, points, vmid)
    np.savetxt(session.folder / "tuning_curves.dat", np.column_stack([points, *(curves[band] for band in sorted(curves))]),
               header="vctrl_v " + " ".join(f"band{band:02d}_hz" for band in sorted(curves)))

    print(f"amp_code = {AMP_CODE}")
    print(f"trim_target_mv = {target * 1e3:.1f}")
    print(f"tail_code_min = {min(tails.values())}")
    print(f"tail_code_max = {max(tails.values())}")
    print(f"vctrl_points = {points.size}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"vdiff_min_mv = {amplitudes.min() * 1e3:.1f}")
    print(f"vdiff_max_mv = {amplitudes.max() * 1e3:.1f}")
    print(f"tank_power_min_mw = {currents.min() * vdd * 1e3:.3f}")
    print(f"tank_power_max_mw = {currents.max() * vdd * 1e3:.3f}")

    worst, size = worst_drift(temperature_drift(session, tails))
    print(f"vctrl_drift_mv = {size * 1e3:.2f}")
    print(f"vctrl_drift_band = {worst[0]}")


if __name__ == "__main__":
    command("tuning", main)
