# ---------------------------------------------------------------------------
# model.py: block fits at the corner and the phase-domain model
# ---------------------------------------------------------------------------
"""Bench `model`. Measures the blocks at the corner through the signoff header and
netlist, writes the fit, and prints the model's loop, noise and cold-start figures."""

import json
import math
import os
import sys

import numpy as np

from patiq import noise, operating, pumpgain, response
from patiq.fit import Fit
from patiq.loopgain import Loop
from patiq.tuning import BANDS, locate, measure_tone

from .blocks import (AMP_CODE, BUDGET_BAND, DIVIDE, REFERENCE_HZ, TONE_MEASURE, TONE_SETTLE, VMID, bias_line,
                     chosen_row, cold_start, filter_values, instance, netlist_text, pfd_reset, phase_noise,
                     pump_and_bias, pump_gain, pump_nodes, tail_budget, tank_body, tone_series, trim_targets,
                     trimmed_tails, varactor_node, vctrl_load)
from .spice import Session, SimulationError, command, side_by_side

# ---- run plan ----
POINTS = np.linspace(0.35, 0.80, 10)
STEP_ERROR = -100e-12            # reference lags fb by 100 ps at the first edge
STEP_CYCLES = 250
SETTLE_BOUND = 1e-12
DRIFT_KELVIN = 20.0

# ---- stated estimates ----
# The reference floor is the specification's. The dividers, the PFD's input buffers and
# the output stage get flat floors of the same size, an estimate: TSPC and CML stages of
# this kind sit 5 to 10 dB below it, so the budget keeps the margin.
REFERENCE_FLOOR = -150.0         # dBc/Hz at 250 MHz
DIVIDER_FLOOR = -150.0           # dBc/Hz at 250 MHz, feedback divider and PFD inputs
OUTPUT_FLOOR = -150.0            # dBc/Hz at 4 GHz, quadrature divider and buffers
TAIL_FILTER_TAU = 1.6e-6         # tail-gate filter, corner below 100 kHz
BIAS_SETTLE = 3e-6               # bandgap and bias, from the cold-start budget
AMPLITUDE_TAU = 20e-9            # peak detector, 5 kohm into 54 fF plus the tank's settling


# ---------------------------------------------------------------------------
# Pump noise, peak detector and drift
# ---------------------------------------------------------------------------
def pump_noise(session, vctrl, code):
    """Output current density of the pump (A^2/Hz) with up and dn both on, bias block included."""
    vdd = session.vdd
    lines = [f"vdd vdd 0 {vdd:g}", "xbandgap vbg vdd vdd 0 bandgap", *bias_line("n", code, 8, vdd)]
    lines += [f"vn_{name} n_{name} 0 {level:g}" for name, level in zip(("up", "upb", "dn", "dnb"), (vdd, 0, vdd, 0))]
    lines += [f"vn_en n_en 0 {vdd:g}", "vn_pre n_pre 0 0",
              instance(netlist_text(session.netlist), "cp", "xn_cp", pump_nodes("n")),
              f"vsense n_vctrl n_hold 0", f"vhold n_hold 0 dc {vctrl:.4f} ac 1", "hsense sense 0 vsense 1",
              ".noise v(sense) vhold dec 10 1e3 1e9"]
    vectors = session.run("model_pump_noise", "\n".join(lines), ["noise1.onoise_spectrum"]).vectors
    spectrum = vectors["noise1.onoise_spectrum"]
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise SimulationError("the pump's noise spectrum holds a value that is not a positive number")
    return vectors["time"], spectrum ** 2


def vctrl_drift(session, band, tail, vctrl, slope):
    """Locked vctrl's drift (V/K): the band's frequency at this and a warmer temperature, over Kvco."""
    temperature = float(os.environ["SIGNOFF_TEMP"])
    stop = TONE_SETTLE + TONE_MEASURE
    found = []
    for shift in (0.0, DRIFT_KELVIN):
        body = tank_body(session.vdd, band, vctrl, tail, stop) + f"\n.temp {temperature + shift:g}"
        vectors = session.run(f"model_drift_{int(shift):02d}", body, ("v(outp)-v(outn)",)).vectors
        found.append(measure_tone(vectors["time"], vectors["v(outp)-v(outn)"], TONE_SETTLE).frequency)
    return -(found[1] - found[0]) / DRIFT_KELVIN / slope


# ---------------------------------------------------------------------------
# Oscillator
# ---------------------------------------------------------------------------
def tail_amplitudes(rows):
    """Differential amplitude for each of the 32 tail codes; codes that do not oscillate read 0."""
    codes = np.array([row.code for row in rows])
    amplitudes = np.array([row.amplitude for row in rows])
    order = np.argsort(codes)
    codes, amplitudes = codes[order], amplitudes[order]
    every = np.arange(32)
    table = np.interp(every, codes, amplitudes)
    table[every < codes[0]] = 0.0
    return [float(value) for value in table]


def tuning_table(session, tails):
    """Frequency of every band at each of POINTS, a tone series a band at its own tail code."""
    series = side_by_side(lambda band: tone_series(session, band, POINTS, tails[band]), range(BANDS))
    return {band: [found.frequency for found in tones] for band, tones in zip(range(BANDS), series)}


def oscillator_noise(session, band, vctrl, tail, kvco):
    """The oscillator's phase-noise estimate at the lock point, as the vco_pn bench takes it."""
    found = phase_noise(session, band, vctrl, tail, kvco=kvco)
    for key in ("offsets_hz", "total_dbc_hz", "carrier_hz"):
        if key not in found:
            raise ValueError(f"the oscillator's phase noise gives no {key}")
    offsets, total = np.asarray(found["offsets_hz"], float), np.asarray(found["total_dbc_hz"], float)
    noise.interpolate_dbc([1e6], offsets, total)
    if not 0.9 * DIVIDE * REFERENCE_HZ < float(found["carrier_hz"]) < 1.1 * DIVIDE * REFERENCE_HZ:
        raise ValueError(f"the phase noise is taken at {found['carrier_hz']:g} Hz, not near the lock point")
    return offsets, total


def jitter_figures(loops, sources):
    """Worst jitter over [(band, loop)] with its terms, at the 4 GHz output; the VCO table serves every band."""
    budgets = [(noise.jitter_budget(loop, sources, DIVIDE * REFERENCE_HZ / noise.OUTPUT_DIVIDE), band)
               for band, loop in loops]
    worst, band = max(budgets, key=lambda entry: entry[0]["total"])
    figures = {"jitter_ps": worst["total"] * 1e12, "jitter_band": band}
    figures.update({f"jitter_{name}_ps": value * 1e12 for name, value in worst.items() if name != "total"})
    figures["vco_pn_1mhz_dbc"] = float(noise.interpolate_dbc([1e6], sources.vco_offsets, sources.vco_dbc_hz)[0])
    return figures


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def trim_rule_error(fit, found):
    """Codes between the tail code of the logic's cold start and the trim rule's on the fit's swings."""
    tail = found.get("tail")
    if isinstance(tail, bool) or not isinstance(tail, int) or not 0 <= tail < 32:
        raise ValueError(f"the cold start reports tail code {tail!r}")
    target = fit.amp_target_v[AMP_CODE] + fit.comparator_offset_v
    return abs(tail - operating.trim_code(fit.tail_amplitude_v, target))


def extremes(loops):
    """Entries of least and greatest bandwidth and of least margin."""
    if not loops:
        raise ValueError("no lock point to judge")
    bandwidths = [figures["bandwidth"] for *_, figures in loops]
    margins = [figures["phase_margin"] for *_, figures in loops]
    return loops[int(np.argmin(bandwidths))], loops[int(np.argmax(bandwidths))], loops[int(np.argmin(margins))]


def band_summary(mine, tail):
    """One comment line for the lock points of one band."""
    band, code = mine[0][0], mine[0][2]
    kvco = [loop.kvco / 1e6 for _, _, _, loop, _ in mine]
    bandwidth = [figures["bandwidth"] / 1e6 for *_, figures in mine]
    margin = min(figures["phase_margin"] for *_, figures in mine)
    return (f"* band {band:2d} tail code {tail:2d} icp code {code}: vctrl {mine[0][1]:.3f}..{mine[-1][1]:.3f} V, "
            f"Kvco {min(kvco):.0f}..{max(kvco):.0f} MHz/V, bandwidth {min(bandwidth):.2f}..{max(bandwidth):.2f} MHz, "
            f"margin {margin:.1f} deg")


def main():
    session = Session.from_environment()
    vdd = session.vdd
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise SimulationError("SIGNOFF_TEMP is not set: run this through signoff")

    # ---- amplitude trim: the tail code that the cold start leaves at each band ----
    rows, _, _ = tail_budget(session)
    budget_code = chosen_row(rows, vdd).code
    targets = trim_targets(session)
    tails = trimmed_tails(session, targets[AMP_CODE], range(BANDS))

    # ---- oscillator: every band over the window at its trimmed code ----
    curves = tuning_table(session, tails)
    lock_band, lock_vctrl = locate(curves, POINTS, DIVIDE * REFERENCE_HZ, VMID)
    tail = tails[lock_band]
    code = operating.icp_code(tail)
    slope = float(operating.local_slopes(POINTS, curves[lock_band], lock_vctrl))

    # ---- pump, bias, filter, varactor node, PFD ----
    measured = pump_and_bias(session, lock_vctrl)
    r, c1, c2 = filter_values(session)
    port_c, pole = varactor_node(session, lock_band, tail, lock_vctrl)
    reset = pfd_reset(session, measured["vmid"])
    drift = vctrl_drift(session, lock_band, tail, lock_vctrl, slope)
    pump_offsets, pump_density = pump_noise(session, lock_vctrl, code)

    # ---- effective pump gain and the rest of vctrl's load ----
    # The charge sweep runs at the lock band's trim code; its gain over that code's DC current
    # scales the DC current of the code that each band's tail code takes.
    levels = (operating.WINDOW[0], measured["vlo"], measured["vmid"], measured["vhi"], operating.WINDOW[1])
    swept = pump_gain(session, code, lock_band, tail, [*levels, lock_vctrl])
    gains = [found[1] for found in swept[:-1]]
    ratios = [value / operating.pump_current(measured["icp"], code) for value in gains]
    lock_gain = swept[-1][1]
    (branch_r, branch_c), (shunt_c, shunt_g) = vctrl_load(session, code, lock_vctrl, measured["vlo"], measured["vhi"])

    def model_loop(band, vctrl, kvco):
        icp = operating.pump_current(measured["icp"], operating.icp_code(tails[band]))
        return Loop(icp * float(pumpgain.at(levels, ratios, vctrl)), kvco, r, c1, c2 + shunt_c, DIVIDE, pole, port_c,
                    branch_r, branch_c)

    # ---- loop at every lock point ----
    points = operating.lock_points(curves, POINTS)
    loops = []
    for band, vctrl, frequency, kvco in points:
        loop = model_loop(band, vctrl, kvco)
        loops.append((band, vctrl, operating.icp_code(tails[band]), loop, loop.figures()))
    narrow, wide, worst_margin = extremes(loops)
    track = [entry for entry in loops if measured["vlo"] <= entry[1] <= measured["vhi"]]
    for band in sorted({entry[0] for entry in loops}):
        print(band_summary([entry for entry in loops if entry[0] == band], tails[band]), flush=True)

    np.savetxt(session.folder / "model_loops.dat",
               [[band, vctrl, tails[band], code, loop.kvco, loop.icp, f["bandwidth"], f["crossover"],
                 f["phase_margin"], f["peaking_db"]] for band, vctrl, code, loop, f in loops],
               header="band vctrl_v tail_code icp_code kvco_hz_v icp_a bandwidth_hz crossover_hz margin_deg peaking_db")

    # the nominal lock point takes its own sweep, not the line between levels
    nominal = Loop(lock_gain, slope, r, c1, c2 + shunt_c, DIVIDE, pole, port_c, branch_r, branch_c)

    # ---- steps at the nominal lock point ----
    sampled = response.edge_errors(nominal, STEP_ERROR, STEP_CYCLES)
    continuous = response.edge_errors_continuous(nominal, STEP_ERROR, STEP_CYCLES)
    np.savetxt(session.folder / "model_step.dat",
               np.column_stack([np.arange(STEP_CYCLES) / REFERENCE_HZ, sampled, continuous]),
               header="ref_edge_s sampled_error_s continuous_error_s")
    settle = response.settling(sampled, SETTLE_BOUND)
    times = np.linspace(0, 5e-6, 5001)
    frequency_step = response.frequency_step(nominal, 1e6, times)
    frequency_settle = response.settled_after(times, frequency_step["frequency"] / DIVIDE - 1e6, 1e3)

    # ---- spur from the pump's leakage ----
    ripple = noise.ripple_from_charge(nominal, max(measured["leak"], 1e-15) / REFERENCE_HZ, REFERENCE_HZ)
    spur = noise.spur_dbc(slope, ripple, REFERENCE_HZ)

    # ---- fit ----
    fit = {
        "corner": corner,
        "temperature_c": temperature,
        "vdd_v": vdd,
        "reference_hz": REFERENCE_HZ,
        "divide": DIVIDE,
        "vctrl_points_v": [float(v) for v in POINTS],
        "band_frequency_hz": [[float(f) for f in curves[band]] for band in range(BANDS)],
        "band_tail_code": [int(tails[band]) for band in range(BANDS)],
        "vctrl_drift_v_per_k": float(drift),
        "tail_amplitude_v": tail_amplitudes(rows),
        "amp_target_v": targets,
        "comparator_offset_v": 0.0,
        "icp_a": [measured["icp"][code] for code in range(8)],
        "filter_r_ohm": r,
        "filter_c1_f": c1,
        "filter_c2_f": c2 + port_c + shunt_c,
        "varactor_pole_hz": pole,
        "vmid_v": measured["vmid"],
        "vlo_v": measured["vlo"],
        "vhi_v": measured["vhi"],
        "tail_filter_tau_s": TAIL_FILTER_TAU,
        "bias_settle_s": BIAS_SETTLE,
        "amplitude_tau_s": AMPLITUDE_TAU,
        "leak_a": measured["leak"],
        "pfd_reset_s": reset,
        "pump_gain_v": [float(level) for level in levels],
        "pump_gain_ratio": [float(value) for value in ratios],
        "branch_r_ohm": branch_r,
        "branch_c_f": branch_c,
        "source": (f"generated by the model bench (patiq_bench.model) at the {corner} corner from schematic "
                   f"block runs; each band's frequencies are taken at the tail code that the amplitude trim leaves "
                   f"there at amp code {AMP_CODE} (band_tail_code); tail_amplitude_v is the budget's sweep at band "
                   f"{BUDGET_BAND}; filter_c2_f holds the lf cell's C2 plus the VCO's vctrl port and the pump's output; "
                   f"pump_gain_ratio is the charge sweep's gain at trim code {code} over that code's DC current at "
                   "the lock point, and the plant applies it to every code; comparator offset, "
                   "tail filter, bias settling and amplitude time constants are stated estimates; amplitude targets above "
                   "1.7 V are extended from the detector's last slope"),
    }
    (session.folder / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")

    # ---- figures ----
    print(f"budget_tail_code = {budget_code}")
    print(f"amp_code = {AMP_CODE}")
    print(f"trim_target_mv = {targets[AMP_CODE] * 1e3:.1f}")
    print(f"tail_code = {tail}")
    print(f"trim_tail_min = {min(tails[band] for band in {entry[0] for entry in loops})}")
    print(f"trim_tail_max = {max(tails[band] for band in {entry[0] for entry in loops})}")
    print(f"lock_band = {lock_band}")
    print(f"lock_vctrl_v = {lock_vctrl:.4f}")
    print(f"kvco_mhz_v = {slope / 1e6:.2f}")
    print(f"icp_code = {code}")
    print(f"pump_current_ua = {measured['icp'][code] * 1e6:.2f}")
    for name, value in zip(("floor", "vlo", "vmid", "vhi", "ceiling"), gains):
        print(f"gain_{name}_ua = {value * 1e6:.2f}")
    print(f"gain_ratio = {gains[2] / operating.pump_current(measured['icp'], code):.4f}")
    print(f"gain_lock_ua = {lock_gain * 1e6:.2f}")
    print(f"bw_lock_mhz = {nominal.bandwidth() / 1e6:.3f}")
    print(f"pm_lock_deg = {nominal.phase_margin():.2f}")
    print(f"branch_r_kohm = {branch_r / 1e3:.2f}")
    print(f"branch_c_pf = {branch_c * 1e12:.4f}")
    print(f"branch_pole_mhz = {1 / (2 * math.pi * branch_r * branch_c) / 1e6:.4f}")
    print(f"shunt_c_ff = {shunt_c * 1e15:.2f}")
    print(f"shunt_g_us = {shunt_g * 1e6:.4f}")
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    print(f"varactor_c_pf = {port_c * 1e12:.4f}")
    print(f"varactor_port_pole_mhz = {pole / 1e6:.1f}")
    print(f"pfd_reset_ps = {reset * 1e12:.1f}")
    print(f"leak_na = {measured['leak'] * 1e9:.3f}")
    print(f"vctrl_drift_mv_k = {drift * 1e3:.3f}")
    print(f"lock_points = {len(loops)}")
    print(f"bands_lockable = {len({entry[0] for entry in loops})}")
    print(f"bw_min_mhz = {narrow[4]['bandwidth'] / 1e6:.3f}")
    print(f"bw_min_band = {narrow[0]}")
    print(f"bw_max_mhz = {wide[4]['bandwidth'] / 1e6:.3f}")
    print(f"bw_max_band = {wide[0]}")
    print(f"pm_min_deg = {worst_margin[4]['phase_margin']:.2f}")
    print(f"pm_min_band = {worst_margin[0]}")
    narrow_track, wide_track, margin_track = extremes(track)
    print(f"bw_min_track_mhz = {narrow_track[4]['bandwidth'] / 1e6:.3f}")
    print(f"bw_max_track_mhz = {wide_track[4]['bandwidth'] / 1e6:.3f}")
    print(f"pm_min_track_deg = {margin_track[4]['phase_margin']:.2f}")
    print(f"bw_min_vctrl_v = {narrow[1]:.3f}")
    print(f"crossover_min_mhz = {min(f['crossover'] for *_, f in loops) / 1e6:.3f}")
    print(f"crossover_max_mhz = {max(f['crossover'] for *_, f in loops) / 1e6:.3f}")
    print(f"peaking_max_db = {max(f['peaking_db'] for *_, f in loops):.3f}")
    print(f"step_first_ps = {sampled[1] * 1e12:.3f}")
    print(f"step_settle_ns = {settle * 1e9:.1f}" if settle is not None else "step_settle_ns = 1e9")
    print(f"sampled_mismatch_pct = {response.step_mismatch_pct(sampled, continuous, STEP_ERROR):.3f}")
    if frequency_settle is not None:
        print(f"frequency_settle_ns = {frequency_settle * 1e9:.1f}")
    print(f"spur_leak_dbc = {spur:.1f}")

    # ---- noise and jitter: the oscillator's estimate as in the vco_pn bench ----
    failed = []
    vco_offsets, vco_dbc = oscillator_noise(session, lock_band, lock_vctrl, tail, slope)
    sources = noise.Sources(vco_offsets, vco_dbc, pump_offsets, pump_density, reset * REFERENCE_HZ, REFERENCE_FLOOR,
                            DIVIDER_FLOOR, OUTPUT_FLOOR, temperature)
    found = jitter_figures([(band, loop) for band, _, _, loop, _ in loops], sources)
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    # ---- cold start with the logic's RTL around the fitted plant ----
    plant = Fit(**fit)
    found = cold_start(plant, session.folder / "coldstart")
    print(f"coldstart_tail_code = {found.get('tail')}")
    print(f"trim_rule_codes = {trim_rule_error(plant, found)}")
    lock, settled = found.get("lock_s"), found.get("settled_s")
    if lock is not None:
        print(f"coldstart_lock_us = {lock * 1e6:.3f}")
    if settled is not None:
        print(f"coldstart_settled_us = {settled * 1e6:.3f}")
    if lock is None or settled is None:
        failed.append(f"coldstart: no {'lock flag' if lock is None else 'settled phase'} within the run")
    else:
        print(f"coldstart_us = {max(lock, settled) * 1e6:.3f}")

    for reason in failed:
        print(f"model: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    command("model", main)
