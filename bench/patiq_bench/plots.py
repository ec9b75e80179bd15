# ---------------------------------------------------------------------------
# plots.py: datasheet plots from bench runs
# ---------------------------------------------------------------------------
"""python -m patiq_bench.plots lock|tuning RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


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
    top.set_title("Closed loop on transistors, typical corner (schematic)")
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
    axis.set_title(f"VCO tuning curves, 16 bands, {Path(folder).name} (schematic)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


PLOTS = {"lock": lock, "tuning": tuning}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        raise SystemExit(__doc__)
    Path(sys.argv[3]).parent.mkdir(parents=True, exist_ok=True)
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
