# ---------------------------------------------------------------------------
# plots.py: datasheet plots from bench runs
# ---------------------------------------------------------------------------
"""python -m patiq_bench.plots lock|tuning|model RUN_FOLDER OUT.png"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .spice import command  # noqa: E402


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
        top.plot(mine[:, 1], mine[:, 5] / 1e6, "-", lw=1.0,
                 label=f"band {int(band)}, icp {int(mine[0, 2])}")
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


PLOTS = {"lock": lock, "tuning": tuning, "model": model}


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        raise SystemExit(__doc__)
    Path(sys.argv[3]).parent.mkdir(parents=True, exist_ok=True)
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])


if __name__ == "__main__":
    command("plots", main)
