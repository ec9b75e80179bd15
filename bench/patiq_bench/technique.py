# ---------------------------------------------------------------------------
# technique.py: tail-code sweep for the amplitude budget
# ---------------------------------------------------------------------------
"""Bench `technique`. Runs the tail codes at mid band, reads the pair's current through
probes in a copy of the cell, and picks the amplitude with the budget of patiq.technique."""

import math

from patiq.technique import choose, decibels

from . import spice
from .blocks import chosen_row, tail_budget

TAIL_TOP = 31


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------
def main():
    session = spice.Session.from_environment()
    rows, inductance, tried = tail_budget(session)
    chosen = chosen_row(rows, session.vdd)
    quietest = choose(rows)

    print(f"{'code':>4} {'I_mA':>6} {'f_GHz':>7} {'A0_mV':>6} {'drift_%':>7} {'Ceff_fF':>8} {'Kampm':>8} {'bound':>8} "
          f"{'<R_IN>_k':>8} {'time_k':>8} {'Q_T':>7} {'Q_tank':>6} {'Q':>5} {'tail_pA':>7} {'tank_dBc':>8} "
          f"{'tail_dBc':>8}")
    for row in rows:
        timed = f"{row.point.timed / 1e3:8.1f}" if math.isfinite(row.point.timed) else f"{'pole':>8}"
        print(f"{row.code:>4} {row.current * 1e3:6.2f} {row.frequency / 1e9:7.4f} {row.amplitude * 1e3:6.0f} "
              f"{row.point.drift * 100:7.2f} {row.capacitance * 1e15:8.2f} {row.kampm:8.4f} {row.bound:8.4f} "
              f"{row.point.resistance / 1e3:8.1f} {timed} {row.qt:7.0f} {row.qtank:6.2f} {row.quality:5.2f} "
              f"{math.sqrt(row.point.density) * 1e12:7.1f} {decibels(row.tank):8.1f} {decibels(row.tail):8.1f}")

    figures = {
        "tail_code": chosen.code,
        "tail_ma": chosen.current * 1e3,
        "amplitude_mv": chosen.amplitude * 1e3,
        "kampm": chosen.kampm,
        "kampm_bound": chosen.bound,
        "qt": chosen.qt,
        "q_tank": chosen.qtank,
        "q_loaded": chosen.quality,
        "ceff_ff": chosen.capacitance * 1e15,
        "coil_nh": inductance * 1e9,
        "pn_tank_dbc": decibels(chosen.tank),
        "pn_tail_dbc": decibels(chosen.tail),
        "pn_total_dbc": decibels(chosen.total),
        "codes_oscillating": len(rows),
        "drift_max_pct": 100 * max(abs(row.point.drift) for row in rows),
        "codes_tried": tried,
        "tank_power_mw": chosen.current * session.vdd * 1e3,
        "quietest_code": quietest.code,
        "quietest_dbc": decibels(quietest.total),
        "full_scale_code": max(rows, key=lambda row: row.code).code,
        "full_scale_ma": max(rows, key=lambda row: row.code).current * 1e3,
        "full_scale_mv": max(rows, key=lambda row: row.code).amplitude * 1e3,
        "reserve_codes": TAIL_TOP - chosen.code,
        "gate_share_ppm": 1e6 * chosen.point.load / chosen.point.resistance,
    }

    # a gate loss below the resolution has no Q_T, and signoff reads only numbers
    if math.isinf(chosen.qt):
        del figures["qt"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.command("technique", main)
