# ---------------------------------------------------------------------------
# plots.py: datasheet plots from bench runs
# ---------------------------------------------------------------------------
"""python -m patiq_bench.plots lock|tuning|model|noise RUN_FOLDER OUT.png [RUN_NAME]"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from patiq import noise as loopnoise, operating, pumpgain  # noqa: E402
from patiq.fit import load as load_fit  # noqa: E402
from patiq.loopgain import Loop  # noqa: E402

from .model import DIVIDER_FLOOR, OUTPUT_FLOOR, REFERENCE_FLOOR  # noqa: E402
from .spice import command  # noqa: E402

SOURCES = ("vco", "pump", "filter", "reference", "divider", "output")


def _one(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise SystemExit(f"expected one {name} under {folder}, found {len(found)}")
    return found[0]


def lock(folder, out):
    errors = np.loadtxt(_one(folder, "phase_error.dat"), ndmin=2)
    wave = np.loadtxt(_one(folder, "loop_vctrl.dat"), ndmin=2)
    time, vctrl = wave[:, 0], wave[:, 1]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(time * 1e9, vctrl, lw=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, ".-", ms=3, lw=0.6)
    bottom.axhline(10, color="grey", ls="--", lw=0.6)
    bottom.axhline(-10, color="grey", ls="--", lw=0.6)
    bottom.set_ylabel("fb - ref at the PFD (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title("Closed loop on transistors, typical corner (schematic, divider extracted)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tuning(folder, out):
    data = np.loadtxt(_one(folder, "tuning_curves.dat"), ndmin=2)
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for band in range(1, data.shape[1]):
        axis.plot(data[:, 0], data[:, band] / 1e9, ".-", lw=0.8, ms=3)
    axis.axhspan(7.68, 8.0, color="grey", alpha=0.15)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"VCO tuning curves, 16 bands, {Path(folder).name} (schematic, divider extracted)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def model(folder, out):
    loops = np.loadtxt(_one(folder, "model_loops.dat"), ndmin=2)
    steps = np.loadtxt(_one(folder, "model_step.dat"), ndmin=2)
    corner = Path(folder).name
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.4))
    for band in np.unique(loops[:, 0]):
        mine = loops[loops[:, 0] == band]
        top.plot(mine[:, 1], mine[:, 6] / 1e6, "-", lw=1.0,
                 label=f"band {int(band)}, tail {int(mine[0, 2])}, icp {int(mine[0, 3])}")
    top.axhspan(3.5, 7.0, color="grey", alpha=0.12)
    fit = json.loads(_one(folder, "fit.json").read_text())
    for name in ("vlo_v", "vhi_v"):
        top.axvline(fit[name], color="grey", ls="--", lw=0.6)
    top.set_xlabel("locked vctrl (V), vlo and vhi dashed")
    top.set_ylabel("bandwidth (MHz)")
    top.set_title(f"Closed-loop bandwidth, every lock point, {corner} (model)")
    top.legend(fontsize=7, ncol=2)
    top.grid(alpha=0.3)
    bottom.plot(steps[:, 0] * 1e9, steps[:, 1] * 1e12, ".", ms=3, label="sampled")
    bottom.plot(steps[:, 0] * 1e9, steps[:, 2] * 1e12, "-", lw=0.8, label="continuous")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_title(f"100 ps phase step at the nominal lock point, {corner} (model)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ---------------------------------------------------------------------------
# Phase noise by source, from the model bench's run
# ---------------------------------------------------------------------------
def logged_figures(path):
    """{name: value} of the "name = value" lines of a bench's command.log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bench log {path}")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} = {value} is not a number") from None
    return found


def oscillator_table(path):
    """(offsets, L in dBc/Hz) of the spectrum that the vco_pn bench prints."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bench log {path}")
    lines = path.read_text().splitlines()
    heads = [k for k, line in enumerate(lines) if line.split() == ["offset", "total_dBc"]]
    if len(heads) != 1:
        raise ValueError(f"{path} holds no single offset and total_dBc table")
    offsets, levels = [], []
    for line in lines[heads[0] + 1:]:
        parts = line.split()
        if len(parts) != 2 or "=" in line:
            break
        try:
            offsets.append(float(parts[0]))
            levels.append(float(parts[1]))
        except ValueError:
            raise ValueError(f"{path}: the row {line.strip()!r} is not an offset and a level") from None
    loopnoise.interpolate_dbc([1e6], offsets, levels)
    return np.array(offsets), np.array(levels)


def pump_table(path):
    """(offsets, A^2/Hz) of the pump's .noise run, which holds the density's square root."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"the pump's noise {path} cannot be read: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError(f"{path} is not a table of offsets and densities")
    if not (np.all(np.isfinite(data)) and np.all(data > 0)):
        raise ValueError(f"{path} holds a density that is not a positive number")
    return data[:, 0], data[:, 1] ** 2


def noise_run(folder, corner="typical"):
    """([(band, vctrl, Loop)] at every lock point, the sources and the logged figures) of a run,
    rebuilt from the model bench's fit and logs as that bench builds them for its jitter."""
    model_folder = Path(folder) / "spec" / "model" / corner
    fit = load_fit(model_folder / "fit.json")
    logged = logged_figures(model_folder / "command.log")
    for name in ("varactor_c_pf", "icp_code", "jitter_ps", "jitter_band"):
        if name not in logged:
            raise ValueError(f"{model_folder / 'command.log'} gives no {name}")

    # fit.json holds C2 with the varactor port, which the bench's loop carries behind its pole
    port_c = logged["varactor_c_pf"] * 1e-12
    shunt_c = fit.filter_c2_f - port_c
    if not shunt_c > 0:
        raise ValueError(f"the varactor port's {port_c:g} F leaves no shunt capacitance of {fit.filter_c2_f:g} F")
    if "lock_band" not in logged:
        raise ValueError(f"{model_folder / 'command.log'} gives no lock_band")
    code = operating.icp_code(fit.band_tail_code[int(logged["lock_band"])])
    if code != logged["icp_code"]:
        raise ValueError(f"the fit gives trim code {code}, the run {logged['icp_code']:g}")

    curves = {band: fit.band_frequency_hz[band] for band in range(len(fit.band_frequency_hz))}
    loops = []
    for band, vctrl, _, kvco in operating.lock_points(curves, fit.vctrl_points_v):
        dc = operating.pump_current(dict(enumerate(fit.icp_a)), operating.icp_code(fit.band_tail_code[band]))
        icp = dc * float(pumpgain.at(fit.pump_gain_v, fit.pump_gain_ratio, vctrl))
        loops.append((band, vctrl, Loop(icp, kvco, fit.filter_r_ohm, fit.filter_c1_f, shunt_c, fit.divide,
                                        fit.varactor_pole_hz, port_c, fit.branch_r_ohm, fit.branch_c_f)))

    vco_offsets, vco_dbc = oscillator_table(Path(folder) / "spec" / "vco_pn" / corner / "command.log")
    pump_offsets, pump_density = pump_table(model_folder / "model_pump_noise.dat")
    sources = loopnoise.Sources(vco_offsets, vco_dbc, pump_offsets, pump_density, fit.pfd_reset_s * fit.reference_hz,
                                REFERENCE_FLOOR, DIVIDER_FLOOR, OUTPUT_FLOOR, fit.temperature_c)
    carrier = fit.divide * fit.reference_hz / loopnoise.OUTPUT_DIVIDE
    return loops, sources, carrier, logged


def worst_spectra(loops, sources, carrier):
    """Spectra at the output, S_phi by source, at the lock point of largest jitter, with each term's jitter in s."""
    if not loops:
        raise ValueError("no lock point to judge")
    budgets = [loopnoise.jitter_budget(loop, sources, carrier) for _, _, loop in loops]
    worst = max(range(len(loops)), key=lambda k: budgets[k]["total"])
    band, vctrl, loop = loops[worst]
    offsets, terms = loopnoise.shaped(loop, sources, loopnoise.offsets_grid())
    terms["total"] = sum(terms[name] for name in SOURCES)
    found = {name: loopnoise.jitter(offsets, value, carrier) for name, value in terms.items()}
    return {"band": band, "vctrl": vctrl, "offsets": offsets, "terms": terms, "jitter": found}


def check_jitter(found, logged, tolerance=0.01):
    """Each term's integral against the bench's printed jitter_NAME_ps, to its printed digits or tolerance."""
    if found["band"] != logged.get("jitter_band"):
        raise ValueError(f"the worst lock point is in band {found['band']}, the run's in {logged.get('jitter_band')}")
    for name, value in found["jitter"].items():
        key = "jitter_ps" if name == "total" else f"jitter_{name}_ps"
        if key not in logged:
            raise ValueError(f"the run prints no {key}")
        if abs(value * 1e12 - logged[key]) > max(tolerance * logged[key], 6e-5):
            raise ValueError(f"the {name} spectrum integrates to {value * 1e12:.4f} ps, the run printed {logged[key]:g} ps")


def noise_plot(folder, out, run_name=None):
    loops, sources, carrier, logged = noise_run(folder)
    found = worst_spectra(loops, sources, carrier)
    check_jitter(found, logged)
    run_name = run_name or Path(folder).name

    figure, axis = plt.subplots(figsize=(6.4, 4.6))
    offsets = found["offsets"]
    # the divider's floor is shaped as the reference's, so its line is dashed over it
    for name in SOURCES:
        axis.semilogx(offsets, loopnoise.dbc_hz(found["terms"][name]), "--" if name == "divider" else "-", lw=1.0,
                      label=f"{name}, {found['jitter'][name] * 1e12:.4f} ps")
    axis.semilogx(offsets, loopnoise.dbc_hz(found["terms"]["total"]), "k", lw=1.6,
                  label=f"total, {found['jitter']['total'] * 1e12:.4f} ps")
    axis.set_ylim(-175, -75)
    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_xlabel("offset from the 4 GHz output (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source, typical, estimate (model)\n{run_name}, band {found['band']}, "
                   f"vctrl {found['vctrl']:.3f} V, rms jitter 10 kHz to 100 MHz", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


PLOTS = {"lock": lock, "tuning": tuning, "model": model, "noise": noise_plot}


def main():
    if len(sys.argv) not in (4, 5) or sys.argv[1] not in PLOTS or (len(sys.argv) == 5 and sys.argv[1] != "noise"):
        raise SystemExit(__doc__)
    Path(sys.argv[3]).parent.mkdir(parents=True, exist_ok=True)
    PLOTS[sys.argv[1]](*sys.argv[2:])


if __name__ == "__main__":
    command("plots", main)
