# ---------------------------------------------------------------------------
# loop.py: closed loop on transistors from preset codes
# ---------------------------------------------------------------------------
"""Bench `loop`. Measures what the loop needs at the corner, then runs the whole
transistor deck from preset codes and vctrl twice side by side, once with a reference
phase error and once in phase, and compares their difference with the model's step.
Its power is the transistor supplies' plus the logic's from its routed netlist."""

import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from patiq import lockmeas, operating, response
from patiq.loopgain import Loop
from patiq.waveform import crossings

from .blocks import (DIVIDE, REFERENCE_HZ, choose_tail_code, core_codes, filter_values, operating_point,
                     pump_and_bias, pump_gain, varactor_node, vctrl_load)
from .openroad import corner_from_environment, logic_power_mw
from .spice import LEVELS, Session, SimulationError, command

# ---- run plan ----
PHASE_ERROR = 100e-12        # reference lags fb at the first counted edge
STEP = 2.5e-12               # 50 steps of an 8 GHz cycle
SETTLE_BOUND = 5e-12         # the model's error within 5 % of the step, then the hold window
LONGEST_RUN = 600e-9
FREE_RUN = 6e-9              # long enough for fb's first edge
ENABLE = 1e-9                # pump_en rises here
PROBE = 0.2e-9               # a reference pulse before ENABLE times the reference's path
HOLD_CYCLES = 20
LEVEL_FILES = ("div16.spice", "div4.spice", "outputs.spice", "core.spice")

# phase error is read where both edges have passed the same buffer
REF, FB = "v(xcore.xpfd.ref_buf)", "v(xcore.xpfd.fb_buf)"
LOAD = "xload{name} {node} vss cap_cmim w=5.77u l=5.77u"   # 50 fF of sampler input and wire


def deck_body(vdd, band, tail, icp, vctrl, ref_start, stop, kicks):
    """The loop: core, reference through 100 ohm with 30 ps edges, outputs loaded with 50 fF.

    pump_en rises 1 ns in, before fb's first edge, so the PFD starts reset and no node of its
    state is forced. The pump's steering node and its follower's input start at vctrl: with
    vctrl alone held, the operating point fails its gmin and source stepping. One reference pulse at PROBE, while the PFD is still held reset, times the
    reference's path to ref_buf. settle stays low, as in lock, so the tail filter is in place."""
    period = 1 / REFERENCE_HZ
    ref = (f"vref refsrc probe pulse(0 {vdd:g} {ref_start - 15e-12:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})"
           if ref_start is not None else "vref refsrc probe 0")
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        ref,
        f"vprobe probe 0 pwl(0 0 {PROBE - 15e-12:.4e} 0 {PROBE + 15e-12:.4e} {vdd:g} {PROBE + 385e-12:.4e} {vdd:g}"
        f" {PROBE + 415e-12:.4e} 0)",
        "rref refsrc ref 100",
        f"vpump pump_src 0 pwl(0 0 {ENABLE:.3e} 0 {ENABLE + 50e-12:.3e} {vdd:g})",
        "rpump pump_src pump_en 1k",
        "vosc osc_en 0 {vdd}",
        "vsettle settle 0 0",
        "vpreset preset 0 0",
        *core_codes(vdd, band, tail, icp),
        "xcore ref fb clk fbclk vctrl out_i out_q out_ib out_qb amp_hi vctrl_lo vctrl_hi phase_wide"
        " band[3] band[2] band[1] band[0] tail[4] tail[3] tail[2] tail[1] tail[0]"
        " icp[2] icp[1] icp[0] amp[3] amp[2] amp[1] amp[0] osc_en settle pump_en preset vdd vss patiq_core",
        *(LOAD.format(name=name, node=f"out_{name}") for name in ("i", "q", "ib", "qb")),
        *(f"xlogic_{name} {name} vss cparasitic C=3f" for name in ("clk", "fbclk", "amp_hi", "vctrl_lo", "vctrl_hi")),
        ".ic " + " ".join([f"v(vctrl)={vctrl:.5f}", f"v(xcore.xcp.vx)={vctrl:.5f}", f"v(xcore.xcp.vin)={vctrl:.5f}",
                           *kicks]),
        # noopiter: straight to dynamic gmin stepping. The first direct iteration and then source
        # stepping failed with the dn gate's pull-down at 0.75 um, and the transient operating point
        # ran for over half an hour; with noopiter all three decks converge at every corner in seconds
        ".options method=trap rshunt=1e9 noopiter",
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
    ]
    return "\n".join(lines)


def fb_edges(result, vdd):
    data = result.vectors
    return crossings(data["time"], data[FB], vdd / 2)


def count_mosfets(paths, top="patiq_core"):
    """MOSFETs under top, expanding every subcircuit of the given files."""
    bodies, current = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                bodies[current] = []
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current and words[0][0] in "xXmM":
                model = next((w for w in reversed(words) if "=" not in w), "").lower()
                bodies[current].append(model)

    def count(name, seen=()):
        if name in seen:
            raise ValueError(f"{name} holds itself")
        total = 0
        for model in bodies.get(name, []):
            if re.fullmatch(r"sg13_(lv|hv)_[np]mos", model):
                total += 1
            elif model in bodies:
                total += count(model, (*seen, name))
        return total

    if top not in bodies:
        raise ValueError(f"no .subckt {top}")
    return count(top)


def stage(text):
    print(f"* loop: {text}", flush=True)


def main():
    session = Session.from_environment(LEVEL_FILES)
    vdd = session.vdd
    target = DIVIDE * REFERENCE_HZ
    period = 1 / REFERENCE_HZ

    # first, so that a missing layout stops the bench before its long runs
    stage("logic power from the routed netlist")
    logic_mw = logic_power_mw(corner_from_environment(), session.folder / "logic_power")

    stage("amplitude budget (tail code)")
    tail = choose_tail_code(session)
    stage("band and vctrl at 32 x 250 MHz")
    point = operating_point(session, target, tail)
    band, vctrl, kvco = point["band"], point["vctrl"], point["kvco"]
    stage("pump gain, filter, varactor node and vctrl's load at the lock point")
    code = operating.icp_code(tail)
    measured = pump_and_bias(session, vctrl)
    icp = measured["icp"][code]
    (_, gain, _, _), = pump_gain(session, code, band, tail, [vctrl])
    (branch_r, branch_c), (shunt_c, _) = vctrl_load(session, code, vctrl, measured["vlo"], measured["vhi"])
    r, c1, c2 = filter_values(session)
    port_c, pole = varactor_node(session, band, tail, vctrl)
    loop = Loop(gain, kvco, r, c1, c2 + shunt_c, DIVIDE, pole, port_c, branch_r, branch_c)

    # Both runs count the same number of reference edges from their own first one: the
    # in-phase run to the model's settling, the lock run on through the hold window.
    cycles = int(LONGEST_RUN * REFERENCE_HZ)
    predicted = response.edge_errors(loop, -PHASE_ERROR, cycles)
    settled = response.settling(predicted, SETTLE_BOUND)
    if settled is None:
        raise SimulationError(f"the model does not settle within {LONGEST_RUN * 1e9:.0f} ns")
    step_edges = int(np.ceil(settled * REFERENCE_HZ))
    lock_edges = step_edges + HOLD_CYCLES

    print(f"tail_code = {tail}")
    print(f"band_code = {band}")
    print(f"icp_code = {code}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"pump_current_ua = {icp * 1e6:.2f}")
    print(f"gain_ua = {gain * 1e6:.2f}")
    print(f"branch_r_kohm = {branch_r / 1e3:.2f}")
    print(f"branch_c_pf = {branch_c * 1e12:.4f}")
    print(f"loop_bw_mhz = {loop.bandwidth() / 1e6:.3f}")
    print(f"loop_pm_deg = {loop.phase_margin():.2f}")
    print(f"model_settle_ns = {settled * 1e9:.1f}")
    print(f"step_edges = {step_edges}")

    # A noiseless deck holds a balanced tank and divider, so both get a small split. The
    # divider's split stays near its common mode (0.85 V at slow): a wider one left ngspice
    # with no operating point at slow.
    kicks = [f"v(xcore.tankp)={vdd + 0.05:.3f}", f"v(xcore.tankn)={vdd - 0.05:.3f}",
             f"v(xcore.i)={vdd - 0.2:.3f}", f"v(xcore.ib)={vdd - 0.3:.3f}"]

    # ---- same deck with the reference held low: where fb's first edge falls ----
    # The runs are alike up to the first reference edge, which then lags fb by PHASE_ERROR
    # in the lock run and meets it in the in-phase run, at the PFD's buffered inputs.
    stage("free run to fb's first edge")
    ahead = session.transient("loop_free", deck_body(vdd, band, tail, code, vctrl, None, FREE_RUN, kicks), FREE_RUN,
                              probes=(FB, REF))
    edges = fb_edges(ahead, vdd)
    edges = edges[edges > ENABLE]
    probe = crossings(ahead.vectors["time"], ahead.vectors[REF], vdd / 2)
    if edges.size == 0 or probe.size == 0:
        raise SimulationError("the free run gave no feedback edge after the enable or no probe edge at ref_buf")
    path = probe[0] - PROBE
    print(f"reference_path_ps = {path * 1e12:.1f}")

    # ---- the pair: lock run and in-phase run side by side ----
    runs = {"loop_closed": (edges[0] + PHASE_ERROR - path, lock_edges),
            "loop_phase": (edges[0] - path, step_edges)}

    def closed(name):
        start, count = runs[name]
        stop = start + (count + 0.5) * period
        probes = ("v(ref)", "v(fb)", REF, FB, "v(vctrl)", "i(vdd)") if name == "loop_closed" else (REF, FB)
        return session.transient(name, deck_body(vdd, band, tail, code, vctrl, start, stop, kicks), stop,
                                 probes=probes, report=lambda now, end: progress(name, now, end))

    stage(f"lock and in-phase runs, {lock_edges} and {step_edges} reference edges at {STEP * 1e12:.1f} ps steps")
    begun = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(runs, pool.map(closed, runs)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - begun

    # the probe pulse before the enable is no reference cycle
    records = {}
    for name, result in results.items():
        data = result.vectors
        counted = data["time"] >= ENABLE
        records[name] = lockmeas.phase_errors(data["time"][counted], data[REF][counted], data[FB][counted], vdd / 2)
        if records[name][0].size != runs[name][1] + 1:
            raise SimulationError(f"{name} holds {records[name][0].size} reference edges, not {runs[name][1] + 1}")
    data = results["loop_closed"].vectors
    counted = data["time"] >= ENABLE
    times, errors = records["loop_closed"]
    outer_times, outer = lockmeas.phase_errors(data["time"][counted], data["v(ref)"][counted],
                                               data["v(fb)"][counted], vdd / 2)
    np.savetxt(session.folder / "phase_error.dat", np.column_stack([times, errors]), header="ref_edge_s error_s")
    keep = slice(None, None, 20)
    np.savetxt(session.folder / "loop_vctrl.dat", np.column_stack([data["time"][keep], data["v(vctrl)"][keep]]),
               header="time_s vctrl_v")
    hold = lockmeas.hold_error(times, errors, HOLD_CYCLES)
    window = (times[-HOLD_CYCLES], data["time"][-1])
    power = lockmeas.average_power(data["time"], data["i(vdd)"], vdd, *window)
    settle = lockmeas.settling_time(times, errors, 10e-12)
    slope = lockmeas.drift(times, errors, HOLD_CYCLES)
    static = float(np.mean(errors[-HOLD_CYCLES:]))

    # model against transistors: the pair's difference is the step response
    count = step_edges + 1
    phase_times, phase_errors = records["loop_phase"]
    measured_step = lockmeas.step_response(times[:count], errors[:count], phase_times, phase_errors, count, period)
    model = response.edge_errors(loop, float(measured_step[0]), count)
    np.savetxt(session.folder / "step_model.dat",
               np.column_stack([times[:count], errors[:count], phase_errors, measured_step, model]),
               header="ref_edge_s lock_error_s in_phase_error_s step_response_s model_error_s")
    residual = response.fit_residual(loop, measured_step)

    print(f"mosfets = {count_mosfets([session.netlist, *(LEVELS / name for name in LEVEL_FILES)])}")
    for name, result in results.items():
        print(f"{name}_ns = {result.vectors['time'][-1] * 1e9:.1f}")
        print(f"{name}_steps = {result.vectors['time'].size}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"in_phase_first_error_ps = {phase_errors[0] * 1e12:.2f}")
    print(f"static_error_ps = {static * 1e12:.2f}")
    print(f"drift_ps_per_cycle = {slope / REFERENCE_HZ * 1e12:.4f}")
    print(f"input_static_error_ps = {np.mean(outer[-HOLD_CYCLES:]) * 1e12:.2f}")
    if settle is not None:
        print(f"settle_ns = {(settle - runs['loop_closed'][0]) * 1e9:.1f}")
    print(f"hold_error_ps = {hold * 1e12:.3f}")
    print(f"supply_power_mw = {power * 1e3:.3f}")
    print(f"logic_power_mw = {logic_mw:.3f}")
    print(f"power_mw = {power * 1e3 + logic_mw:.3f}")
    print(f"residual_gain = {residual['gain']:.4f}")
    print(f"residual_lag_ns = {residual['lag'] * 1e9:.3f}")
    print(f"step_mismatch_pct = {response.step_mismatch_pct(measured_step, model, float(measured_step[0])):.2f}")


def progress(name, now, stop):
    print(f"* loop: {name} {now * 1e9:5.0f} of {stop * 1e9:.0f} ns simulated", flush=True)


if __name__ == "__main__":
    command("loop", main)
