# ---------------------------------------------------------------------------
# first_cut_fits.py: test fits typed from the first-cut block figures
# ---------------------------------------------------------------------------
"""Writes fit_typical.json, fit_slow.json and fit_fast.json beside this file.

These are test inputs, not measured fits. The band edges, coverage, filter values,
pump current and leakage, PFD reset pulse and tail amplitudes are the first-cut
figures of the README and of the analog blocks document (oscillator, phase detector
and pump sections). The band curves between those edges come from an LC tank with a
linear bank and a varactor that saturates outside the pump's window. The values that
no bench has measured yet (drift per kelvin, tail-filter and amplitude time constants,
comparator offsets) are typed from the budgets of the architecture."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
from patiq.fit import Fit  # noqa: E402

COIL_H = 0.757e-9
POINTS = [round(0.20 + 0.05 * k, 2) for k in range(17)]
WINDOW = (0.35, 0.80)
WIDTH = 0.35        # varactor saturation, V

# ---- first-cut figures by corner ----
CORNERS = {
    #           temp  vdd   f_low     f_high    cover  Icp4      R       C1       C2        leak      reset     code A(code) Amax
    "typical": (27,   1.20, 7.246e9, 8.430e9, 2.10, 246.1e-6, 8.00e3, 27.0e-12, 1.37e-12, 0.046e-9, 134e-12, 15, 0.989, 1.30),
    "slow":    (125,  1.14, 6.971e9, 8.137e9, 1.65, 244.6e-6, 8.96e3, 29.8e-12, 1.51e-12, 0.83e-9,  188e-12, 31, 1.140, 1.20),
    "fast":    (-40,  1.26, 7.542e9, 8.703e9, 2.17, 250.1e-6, 7.14e3, 24.3e-12, 1.24e-12, 0.088e-9, 98e-12,  11, 1.037, 1.35),
}
BUDGET = {
    #           drift V/K  tail tau  bias    amp tau  offset
    "typical": (0.45e-3,   2.0e-6,  1.5e-6, 60e-9,   0.0),
    "slow":    (0.48e-3,   2.4e-6,  2.0e-6, 90e-9,   -0.009),
    "fast":    (0.40e-3,   1.7e-6,  1.2e-6, 50e-9,   0.0048),
}


def bands(f_low, f_high, cover, vmid):
    """C(band, v) = C0 + band dC - Cv w tanh((v - vmid) / w), fitted to the band edges and coverage."""
    def swing(v):
        return WIDTH * math.tanh((v - vmid) / WIDTH)

    span = swing(WINDOW[1]) - swing(WINDOW[0])
    c_high = 1 / (COIL_H * (2 * math.pi * f_high) ** 2)
    c_low = 1 / (COIL_H * (2 * math.pi * f_low) ** 2)
    step = (c_low - c_high) / (15 + cover)
    slope = cover * step / span
    base = c_high + slope * swing(WINDOW[1])
    return [[1 / (2 * math.pi * math.sqrt(COIL_H * (base + band * step - slope * swing(v)))) for v in POINTS]
            for band in range(16)]


def amplitudes(code, amplitude, maximum):
    start = 1.5
    scale = -(code - start) / math.log(1 - amplitude / maximum)
    return [0.0 if k < start else maximum * (1 - math.exp(-(k - start) / scale)) for k in range(32)]


def main():
    here = Path(__file__).resolve().parent
    for corner, (temp, vdd, f_low, f_high, cover, icp4, r, c1, c2, leak, reset, code, amplitude, maximum) \
            in CORNERS.items():
        drift, tail_tau, bias, amp_tau, offset = BUDGET[corner]
        fit = Fit(
            corner=corner, temperature_c=temp, vdd_v=vdd, reference_hz=250e6, divide=32,
            vctrl_points_v=POINTS, band_frequency_hz=bands(f_low, f_high, cover, 0.575), band_tail_code=[code] * 16,
            vctrl_drift_v_per_k=drift, tail_amplitude_v=amplitudes(code, amplitude, maximum),
            amp_target_v=[round(0.60 + 0.05 * k, 3) for k in range(16)], comparator_offset_v=offset,
            icp_a=[icp4 * (0.6 + 0.1 * k) for k in range(8)], filter_r_ohm=r, filter_c1_f=c1, filter_c2_f=c2,
            varactor_pole_hz=318e6, vmid_v=0.575, vlo_v=0.42, vhi_v=0.75, tail_filter_tau_s=tail_tau,
            bias_settle_s=bias, amplitude_tau_s=amp_tau, leak_a=-leak, pfd_reset_s=reset,
            pump_gain_v=[0.35, 0.575, 0.80], pump_gain_ratio=[1.0, 1.0, 1.0], branch_r_ohm=98e3, branch_c_f=2e-12,
            source="test fit typed from the first-cut figures (README, analog blocks document) and the "
                   "architecture's budgets; not a measured fit. The pump's gain is its DC current, and the "
                   "comparators' branch is the design review's 98 kohm and 2 pF",
        )
        fit.save(here / f"fit_{corner}.json")


if __name__ == "__main__":
    main()
