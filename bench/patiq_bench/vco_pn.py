# ---------------------------------------------------------------------------
# vco_pn.py: oscillator phase noise from kicks and .noise
# ---------------------------------------------------------------------------
"""Bench `vco_pn`. The ISF comes from small charge kicks in one transient of the tank
deck at 8.0 GHz, the sources from .noise at the cycle's bias points, and the two are
combined by the method of "A General Theory of Phase Noise in Electrical Oscillators".
Every figure is an estimate (schematic)."""

import math

import numpy as np

from . import spice
from .blocks import (AMP_CODE, GROUPS, PHASES, at_offset, calibrated_point, chosen_row, phase_noise, tail_budget,
                     trim_targets)

TARGET = 8.0e9


def budget_at(rows, code):
    """Tank and tail terms of the budget at a tail code (W/Hz ratios), log-linear between the codes it ran."""
    rows = sorted(rows, key=lambda row: row.code)
    codes = [row.code for row in rows]
    if not rows or not codes[0] <= code <= codes[-1]:
        raise ValueError(f"the budget ran codes {codes}, which do not hold code {code}")
    terms = []
    for name in ("tank", "tail"):
        values = [getattr(row, name) for row in rows]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"the budget's {name} term is not a positive number at every code")
        terms.append(float(np.exp(np.interp(code, codes, np.log(values)))))
    return terms


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------
def main():
    session = spice.Session.from_environment()
    rows, _, _ = tail_budget(session)
    point = calibrated_point(session, TARGET, trim_targets(session)[AMP_CODE])
    result = phase_noise(session, point["band"], point["vctrl"], point["tail"], kvco=point["kvco"])

    total = at_offset(result["total_dbc_hz"])
    tail = at_offset(result["by_source"]["tail"])
    print(f"* estimate (schematic): ISF from {result['kicks']} kicks of {result['charge_c'] * 1e15:.2f} fC in one "
          f"transient, sources from .noise at {PHASES} bias points")
    print(f"{'source':>9} {'1/f2_dBc':>9} {'1/f3_dBc':>9} {'sum_dBc':>8}   (1 MHz)")
    for group in GROUPS:
        parts = [at_offset(result[kind][group]) for kind in ("white", "low")]
        shown = [f"{10 * math.log10(part):9.1f}" if part > 0 else f"{'none':>9}" for part in parts]
        print(f"{group:>9} {shown[0]} {shown[1]} {at_offset(result['by_source'][group]):8.1f}")
    if not result["control_internal"]:
        print("* the varactors' control node is the cell's vctrl port, held by the bench's source: no control term")
    print("* largest devices at 1 MHz:")
    ranked = sorted(result["devices"].items(), key=lambda item: -at_offset(item[1][1]))
    for name, (group, terms) in ranked[:6]:
        print(f"*   {name:<36} {group:>9} {10 * math.log10(at_offset(terms)):8.1f} dBc/Hz")
    print(f"{'offset':>12} {'total_dBc':>9}")
    for offset, value in zip(result["offsets_hz"][::5], result["total_dbc_hz"][::5]):
        print(f"{offset:12.3g} {value:9.1f}")

    budget_tank, budget_tail = (10 * math.log10(term) for term in budget_at(rows, point["tail"]))
    isf_tank = 10 * math.log10(10 ** (at_offset(result["by_source"]["tank"]) / 10)
                               + 10 ** (at_offset(result["by_source"]["pair"]) / 10))
    # the tail's mean term rescaled to the pushing measured by the two tones
    scale = (result["pushing_tone_hz_per_a"] / result["pushing_isf_hz_per_a"]) ** 2
    tail_pushed = at_offset(result["white"]["tail"] + scale * result["low"]["tail"])
    total_pushed = 10 ** (total / 10) - 10 ** (tail / 10) + tail_pushed
    figures = {
        "pn_1mhz_dbc": total,
        "tail_margin_db": total - tail,
        "pn_1mhz_pushed_dbc": 10 * math.log10(total_pushed),
        "tail_margin_pushed_db": 10 * math.log10(total_pushed / tail_pushed),
        "pn_tail_dbc": tail,
        "pn_pair_dbc": at_offset(result["by_source"]["pair"]),
        "pn_tank_dbc": at_offset(result["by_source"]["tank"]),
        "pn_varactor_dbc": at_offset(result["by_source"]["varactor"]),
        "pn_loads_dbc": at_offset(result["by_source"]["loads"]),
        "pn_tank_pair_dbc": isf_tank,
        "budget_tank_dbc": budget_tank,
        "budget_tail_dbc": budget_tail,
        "tank_vs_budget_db": isf_tank - budget_tank,
        "tail_vs_budget_db": tail - budget_tail,
        "flicker_corner_khz": result["flicker_corner_hz"] / 1e3,
        "pushing_isf_mhz_per_ma": result["pushing_isf_hz_per_a"] / 1e9,
        "pushing_tone_mhz_per_ma": result["pushing_tone_hz_per_a"] / 1e9,
        "gamma_rms": result["gamma_rms"],
        "gamma_dc": result["gamma_dc"],
        "kick_scatter_pct": 100 * result["kick_scatter"],
        "fit_residual_fs": result["fit_residual_s"] * 1e15,
        "carrier_ghz": result["carrier_hz"] / 1e9,
        "amplitude_mv": result["amplitude_v"] * 1e3,
        "band": point["band"],
        "vctrl_v": point["vctrl"],
        "kvco_mhz_per_v": point["kvco"] / 1e6,
        "tail_code": point["tail"],
        "budget_tail_code": chosen_row(rows, session.vdd).code,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.command("vco_pn", main)
