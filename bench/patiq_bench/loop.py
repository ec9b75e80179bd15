# ---------------------------------------------------------------------------
# loop.py: closed loop from preset codes, two-run and full forms
# ---------------------------------------------------------------------------
"""Bench `loop`. Measures what the loop needs at the corner, then runs the loop from preset codes
and vctrl. Two runs make the bench in CI. The settling pair (settle_lock and settle_phase) holds
every block on transistors but the oscillator and dividers, which are one behavioural source fitted
to the tuning that the bench measures at its corner; the pair's difference is the step response
compared with the model. The ten-cycle run (check) runs the whole transistor deck from lock with fb
50 ps late, and gives the count, the sign of the correction and the power. LOOP_FORM=full runs the
settling pair on the whole transistor deck instead (loop_closed and loop_phase, about 50 minutes a
corner)."""

import os
import re
import resource
import threading
from time import monotonic
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from patiq import lockmeas, operating, response
from patiq.loopgain import Loop
from patiq.waveform import crossings

from .blocks import (AMP_CODE, DIVIDE, REFERENCE_HZ, WINDOW, calibrated_point, core_codes, filter_values,
                     pump_and_bias, pump_gain, statements, tone_series, trim_targets, varactor_node, vctrl_load)
from .openroad import corner_from_environment, logic_power_mw
from .spice import LEVELS, Session, SimulationError, command

# ---- run plan ----
PHASE_ERROR = 100e-12        # reference lags fb at the first counted edge
STEP = 2.5e-12               # 50 steps of an 8 GHz cycle
SETTLE_STEP = 10e-12         # longest step with the behavioural oscillator; edges take shorter ones
SETTLE_BOUND = 5e-12         # the model's error within 5 % of the step, then the hold window
LONGEST_RUN = 600e-9
FREE_RUN = 6e-9              # long enough for fb's first edge
# The whole deck's divider chain starts from its initial state, and its first output period can
# run cycles long (34 oscillator cycles at slow), so its runs start from fb's second edge. The
# pump stays off until fb's first edge has passed, or the PFD would answer it with a dn pulse
# that lasts until the reference's first edge.
WHOLE_FREE_RUN = 11e-9       # long enough for fb's second edge
ENABLE = 1e-9                # pump_en rises here
PROBE = 0.2e-9               # a reference pulse before ENABLE times the reference's path
HOLD_CYCLES = 20
CHECK_CYCLES = 10            # transistor run from lock
CHECK_OFFSET = 50e-12        # fb late by this much at the first counted edge
READ_LEAD = 0.25e-9          # the filter is read this far ahead of each reference edge
LEVEL_FILES = ("div16.spice", "div4.spice", "outputs.spice", "core.spice")

# phase error is read where both edges have passed the same buffer
REF, FB = "v(xcore.xpfd.ref_buf)", "v(xcore.xpfd.fb_buf)"
TANK = ("v(xcore.tankp)", "v(xcore.tankn)")

# The correction is read on the filter's C1 node, which integrates the pump's net charge. vctrl
# itself still carries each pulse's ripple on C2 a cycle later, and a shrinking error then reads
# as a step away from lock.
INTEGRAL = "v(xcore.xlf.vzero)"
LOAD = "xload{name} {node} vss cap_cmim w=5.77u l=5.77u"   # 50 fF of sampler input and wire
LOGIC_INPUTS = ("clk", "fbclk", "amp_hi", "vctrl_lo", "vctrl_hi")

# ---- behavioural oscillator and dividers ----
TUNING_SPAN = 0.04           # tuning fit from vctrl - 40 mV to vctrl + 40 mV
TUNING_POINTS = 5
FB_EDGE = 30e-12             # 10 to 90 % rise of fb's source
FB_FIRST = 3e-9              # fb's first rising edge, were vctrl left alone
FB_OHMS = 100
SETTLING_CORE = "patiq_core_settling"

# Instances of patiq_core that the behavioural source replaces: the tank with its peak detector and
# amplitude comparator, the quadrature divider and outputs, the feedback and count dividers, the
# count clock's buffer, and the wire loads of their own nets.
REPLACED = ("xvco", "xcoil", "xpeak", "xcamp", "xdiv", "xout", "xfb", "xfbdiv",
            "xmfbn1", "xmfbp1", "xmfbn2", "xmfbp2",
            "xw_tankp", "xw_tankn", "xw_vpk", "xw_fbb", "xw_fbb_inv", "xw_fbb_drive", "xw_fbclkb")

# The bias block's currents for the oscillator and the divider still flow, each into a diode sized
# as the input device of the cell it feeds, so that the bias block works as in the product.
BIAS_SINKS = ("xsink_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=8u l=0.5u ng=4",
              "xsink_cml ibias_cml ibias_cml vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1")


def settling_core(text):
    """patiq_core less the REPLACED instances, as SETTLING_CORE, with the ports its other blocks use."""
    lines = statements(text)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "patiq_core"]]
    if len(heads) != 1:
        raise ValueError(f"the core netlist holds {len(heads)} definitions of patiq_core, not one")
    start = heads[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("patiq_core has no .ends")
    head = lines[start].split()[2:]
    body = [line for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]
    names = {line.split()[0].lower() for line in body}
    missing = [name for name in REPLACED if name not in names]
    if missing:
        raise ValueError(f"patiq_core holds no {', '.join(missing)}")
    kept = [line for line in body if line.split()[0].lower() not in REPLACED]
    used = {word.lower() for line in kept for word in line.split()[1:] if "=" not in word}
    used |= {word.lower() for line in BIAS_SINKS for word in line.split()[1:4]}
    ports = [port for port in head if port.lower() in used]
    if "fb" not in ports or "vctrl" not in ports:
        raise ValueError("the settling core keeps no fb or vctrl port")
    return "\n".join([f".subckt {SETTLING_CORE} {' '.join(ports)}", *kept, *BIAS_SINKS, f".ends {SETTLING_CORE}"]), ports


@dataclass
class Oscillator:
    """Behavioural oscillator and dividers: fb's phase follows the fitted tuning divided by DIVIDE.

    coefficients is the frequency polynomial in (vctrl - centre), highest power first. vctrl carries
    the varactor port's measured capacitance and pole as a series R and C, as the model does."""

    core: str
    ports: list
    coefficients: tuple
    centre: float
    port_c: float
    pole: float
    first_edge: float = FB_FIRST

    def frequency(self, vctrl):
        return float(np.polyval(self.coefficients, vctrl - self.centre))

    def lines(self, vdd):
        offset = f"(v(vctrl)-{self.centre:.6f})"
        polynomial = f"{self.coefficients[0]:.9e}"
        for coefficient in self.coefficients[1:]:
            polynomial = f"({polynomial})*{offset}+{coefficient:.9e}"
        sharpness = 2.2 / (2 * np.pi * REFERENCE_HZ * FB_EDGE)
        resistance = 1 / (2 * np.pi * self.pole * self.port_c)
        # fb's phase in cycles, less the reference's, is the voltage of fb_phase: a 1 nF
        # capacitor fed 1 nA per hertz of frequency error keeps it near zero, where the
        # simulator's absolute tolerance, not its relative one, bounds its error
        return [
            f"bphase 0 fb_phase i=1e-9*(({polynomial})/{DIVIDE}-{REFERENCE_HZ:.6e})",
            "cphase fb_phase 0 1n",
            f"bfb fb_src 0 v={vdd / 2:.4f}*(1+tanh({sharpness:.4f}*sin(6.283185307179586*"
            f"({REFERENCE_HZ:.6e}*(time-{self.first_edge:.6e})+v(fb_phase)))))",
            f"rfb fb_src fb {FB_OHMS}",
            f"cvaractor vctrl varactor {self.port_c:.5e}",
            f"rvaractor varactor vss {resistance:.5e}",
        ]


def deck_body(vdd, band, tail, icp, vctrl, ref_start, stop, kicks=(), oscillator=None, enable=ENABLE):
    """The loop: core, reference through 100 ohm with 30 ps edges, outputs loaded with 50 fF.

    pump_en rises at enable, by default 1 ns in, before fb's first edge, so the PFD starts reset
    and no node of its state is forced. The pump's steering node and its follower's input start at vctrl: with
    vctrl alone held, the operating point fails its gmin and source stepping. One reference pulse at PROBE, while the PFD is still held reset, times the
    reference's path to ref_buf. settle stays low, as in lock, so the tail filter is in place.
    With an oscillator, the settling core and the behavioural source stand for the whole core."""
    period = 1 / REFERENCE_HZ
    step, options = STEP, "method=trap rshunt=1e9 noopiter"
    if oscillator is not None:
        # Between edges the settling deck runs at SETTLE_STEP. At the default trtol the truncation
        # error control kept those steps through the PFD's and pump's pulses and fb's edge, and at
        # 20 ps the lock point moved by 3 ps; trtol=1 shortens the steps there.
        step, options = SETTLE_STEP, options + " trtol=1"
    ref = (f"vref refsrc probe pulse(0 {vdd:g} {ref_start - 15e-12:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})"
           if ref_start is not None else "vref refsrc probe 0")
    full = ["ref", "fb", "clk", "fbclk", "vctrl", "out_i", "out_q", "out_ib", "out_qb", "amp_hi", "vctrl_lo",
            "vctrl_hi", "phase_wide", "band[3]", "band[2]", "band[1]", "band[0]", "tail[4]", "tail[3]", "tail[2]",
            "tail[1]", "tail[0]", "icp[2]", "icp[1]", "icp[0]", "amp[3]", "amp[2]", "amp[1]", "amp[0]", "osc_en",
            "settle", "pump_en", "preset", "vdd", "vss"]
    initial = [f"v(vctrl)={vctrl:.5f}", f"v(xcore.xcp.vx)={vctrl:.5f}", f"v(xcore.xcp.vin)={vctrl:.5f}", *kicks]
    if oscillator is None:
        core = [f"xcore {' '.join(full)} patiq_core",
                *(LOAD.format(name=name, node=f"out_{name}") for name in ("i", "q", "ib", "qb"))]
        inputs = LOGIC_INPUTS
    else:
        core = [oscillator.core, f"xcore {' '.join(oscillator.ports)} {SETTLING_CORE}", *oscillator.lines(vdd)]
        inputs = [name for name in LOGIC_INPUTS if name in oscillator.ports]
        initial.append("v(fb_phase)=0")
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        ref,
        f"vprobe probe 0 pwl(0 0 {PROBE - 15e-12:.4e} 0 {PROBE + 15e-12:.4e} {vdd:g} {PROBE + 385e-12:.4e} {vdd:g}"
        f" {PROBE + 415e-12:.4e} 0)",
        "rref refsrc ref 100",
        f"vpump pump_src 0 pwl(0 0 {enable:.4e} 0 {enable + 50e-12:.4e} {vdd:g})",
        "rpump pump_src pump_en 1k",
        "vosc osc_en 0 {vdd}",
        "vsettle settle 0 0",
        "vpreset preset 0 0",
        *core_codes(vdd, band, tail, icp),
        *core,
        *(f"xlogic_{name} {name} vss cparasitic C=3f" for name in inputs),
        ".ic " + " ".join(initial),
        # noopiter: straight to dynamic gmin stepping. The first direct iteration and then source
        # stepping failed with the dn gate's pull-down at 0.75 um, and the transient operating point
        # ran for over half an hour; with noopiter all three decks converge at every corner in seconds
        f".options {options}",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
    ]
    return "\n".join(lines)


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


def progress(name, now, stop):
    print(f"* loop: {name} {now * 1e9:5.0f} of {stop * 1e9:.0f} ns simulated", flush=True)


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------
def lock_point(session):
    """Codes and lock point at the session's corner, with the logic's power."""
    # first, so that a missing layout stops the bench before its long runs
    stage("logic power from the routed netlist")
    logic_mw = logic_power_mw(corner_from_environment(), session.folder / "logic_power")

    stage("amplitude trim, band search and vctrl at 32 x 250 MHz")
    point = calibrated_point(session, DIVIDE * REFERENCE_HZ, trim_targets(session)[AMP_CODE])
    tail = point["tail"]
    code = operating.icp_code(tail)
    print(f"tail_code = {tail}")
    print(f"band_code = {point['band']}")
    print(f"icp_code = {code}")
    print(f"vctrl_lock_v = {point['vctrl']:.4f}")
    print(f"kvco_mhz_v = {point['kvco'] / 1e6:.2f}")
    return {"tail": tail, "band": point["band"], "code": code, "vctrl": point["vctrl"], "kvco": point["kvco"],
            "frequency": point["frequency"], "logic_mw": logic_mw}


def loop_model(session, point, port_c, pole):
    """The model's loop at the lock point, and the reference edges that its settling takes."""
    stage("pump gain, filter and vctrl's load at the lock point")
    code, band, tail, vctrl = point["code"], point["band"], point["tail"], point["vctrl"]
    measured = pump_and_bias(session, vctrl)
    icp = measured["icp"][code]
    (_, gain, _, _), = pump_gain(session, code, band, tail, [vctrl])
    (branch_r, branch_c), (shunt_c, _) = vctrl_load(session, code, vctrl, measured["vlo"], measured["vhi"])
    r, c1, c2 = filter_values(session)
    loop = Loop(gain, point["kvco"], r, c1, c2 + shunt_c, DIVIDE, pole, port_c, branch_r, branch_c)

    # Both settling runs count the same number of reference edges from their own first one: the
    # in-phase run to the model's settling, the lock run on through the hold window.
    predicted = response.edge_errors(loop, -PHASE_ERROR, int(LONGEST_RUN * REFERENCE_HZ))
    settled = response.settling(predicted, SETTLE_BOUND)
    if settled is None:
        raise SimulationError(f"the model does not settle within {LONGEST_RUN * 1e9:.0f} ns")
    step_edges = int(np.ceil(settled * REFERENCE_HZ))

    print(f"pump_current_ua = {icp * 1e6:.2f}")
    print(f"gain_ua = {gain * 1e6:.2f}")
    print(f"branch_r_kohm = {branch_r / 1e3:.2f}")
    print(f"branch_c_pf = {branch_c * 1e12:.4f}")
    print(f"varactor_c_pf = {port_c * 1e12:.4f}")
    print(f"varactor_pole_mhz = {pole / 1e6:.1f}")
    print(f"loop_bw_mhz = {loop.bandwidth() / 1e6:.3f}")
    print(f"loop_pm_deg = {loop.phase_margin():.2f}")
    print(f"model_settle_ns = {settled * 1e9:.1f}")
    print(f"step_edges = {step_edges}")
    return {"loop": loop, "step_edges": step_edges}


def tuning_fit(session, band, tail, vctrl, centre_frequency):
    """Frequency against vctrl around the lock point, a quadratic through TUNING_POINTS tones.

    The tone at vctrl itself is the lock point's last one, so its frequency is passed in, not run again."""
    levels = np.clip(vctrl + np.linspace(-TUNING_SPAN, TUNING_SPAN, TUNING_POINTS), *WINDOW)
    centre = TUNING_POINTS // 2          # an odd count puts vctrl itself in the middle
    levels[centre] = vctrl
    others = iter(tone_series(session, band, np.delete(levels, centre), tail))
    found = np.array([centre_frequency if index == centre else next(others).frequency for index in range(levels.size)])
    if not np.all(np.isfinite(found)) or not np.all(np.diff(found) > 0):
        raise SimulationError(f"band {band} does not rise with vctrl across the tuning fit")
    coefficients = np.polyfit(levels - vctrl, found, 2)
    residual = np.max(np.abs(np.polyval(coefficients, levels - vctrl) - found))
    np.savetxt(session.folder / "tuning_fit.dat", np.column_stack([levels, found]), header="vctrl_v frequency_hz")
    print(f"fit_frequency_ghz = {coefficients[2] / 1e9:.5f}")
    print(f"fit_kvco_mhz_v = {coefficients[1] / 1e6:.2f}")
    print(f"fit_curvature_mhz_v2 = {coefficients[0] / 1e6:.1f}")
    print(f"fit_residual_khz = {residual / 1e3:.1f}")
    return tuple(float(value) for value in coefficients)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def free_run(session, name, body, stop=FREE_RUN, count=1):
    """(fb's first count edges after 1 ns, the reference's path to ref_buf), with the reference held low."""
    ahead = session.transient(name, body, stop, probes=(FB, REF))
    edges = crossings(ahead.vectors["time"], ahead.vectors[FB], session.vdd / 2)
    edges = edges[edges > ENABLE]
    probe = crossings(ahead.vectors["time"], ahead.vectors[REF], session.vdd / 2)
    if edges.size < count or probe.size == 0:
        raise SimulationError(f"{name} gave {edges.size} feedback edges after 1 ns, not {count}, "
                              "or no probe edge at ref_buf")
    print(f"{name}_reference_path_ps = {(probe[0] - PROBE) * 1e12:.1f}")
    return [float(edge) for edge in edges[:count]], float(probe[0] - PROBE)


def transient(session, name, body, stop, probes):
    result = session.transient(name, body, stop, probes=probes, report=lambda now, end: progress(name, now, end))
    print(f"{name}_ns = {result.vectors['time'][-1] * 1e9:.1f}")
    print(f"{name}_steps = {result.vectors['time'].size}")
    return result


class Lanes:
    """Two sequences of runs side by side, one ngspice process each. A lane waits for what the
    other has put by name, and a failure in either stops the other at its next wait."""

    def __init__(self):
        self.found = {}
        self.failed = None
        self.changed = threading.Condition()

    def put(self, name, value):
        with self.changed:
            self.found[name] = value
            self.changed.notify_all()

    def get(self, name):
        with self.changed:
            while name not in self.found:
                if self.failed is not None:
                    raise SimulationError(f"the other lane stopped before {name}")
                self.changed.wait()
            return self.found[name]

    def run(self, *lanes):
        def guarded(lane):
            try:
                lane()
            except BaseException as error:
                with self.changed:
                    self.failed = self.failed or error
                    self.changed.notify_all()
                raise

        with ThreadPoolExecutor(len(lanes)) as pool:
            futures = [pool.submit(guarded, lane) for lane in lanes]
        if self.failed is not None:
            raise self.failed
        return [future.result() for future in futures]


def edge_record(result, vdd, count, name):
    """(reference edge times, errors) at the PFD's buffered inputs, after the enable; count edges exactly."""
    data = result.vectors
    counted = data["time"] >= ENABLE
    times, errors = lockmeas.phase_errors(data["time"][counted], data[REF][counted], data[FB][counted], vdd / 2)
    if times.size != count:
        raise SimulationError(f"{name} holds {times.size} reference edges, not {count}")
    return times, errors


def settling_figures(session, model, results, lock, phase, start):
    """Hold error and model agreement of a lock run and its in-phase run."""
    vdd, loop, step_edges = session.vdd, model["loop"], model["step_edges"]
    period = 1 / REFERENCE_HZ
    times, errors = edge_record(results[lock], vdd, step_edges + HOLD_CYCLES + 1, lock)
    phase_times, phase_errors = edge_record(results[phase], vdd, step_edges + 1, phase)
    data = results[lock].vectors
    counted = data["time"] >= ENABLE
    _, outer = lockmeas.phase_errors(data["time"][counted], data["v(ref)"][counted], data["v(fb)"][counted], vdd / 2)
    np.savetxt(session.folder / "phase_error.dat", np.column_stack([times, errors]), header="ref_edge_s error_s")
    keep = slice(None, None, 20)
    np.savetxt(session.folder / "loop_vctrl.dat", np.column_stack([data["time"][keep], data["v(vctrl)"][keep]]),
               header="time_s vctrl_v")
    hold = lockmeas.hold_error(times, errors, HOLD_CYCLES)
    settle = lockmeas.settling_time(times, errors, 10e-12)
    slope = lockmeas.drift(times, errors, HOLD_CYCLES)

    # model against the loop: the pair's difference is the step response
    count = step_edges + 1
    measured_step = lockmeas.step_response(times[:count], errors[:count], phase_times, phase_errors, count, period)
    model = response.edge_errors(loop, float(measured_step[0]), count)
    np.savetxt(session.folder / "step_model.dat",
               np.column_stack([times[:count], errors[:count], phase_errors, measured_step, model]),
               header="ref_edge_s lock_error_s in_phase_error_s step_response_s model_error_s")
    residual = response.fit_residual(loop, measured_step)

    stage(f"hold_error_ps and step_mismatch_pct from the runs {lock} and {phase}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"in_phase_first_error_ps = {phase_errors[0] * 1e12:.2f}")
    print(f"static_error_ps = {np.mean(errors[-HOLD_CYCLES:]) * 1e12:.2f}")
    print(f"drift_ps_per_cycle = {slope / REFERENCE_HZ * 1e12:.4f}")
    print(f"input_static_error_ps = {np.mean(outer[-HOLD_CYCLES:]) * 1e12:.2f}")
    if settle is not None:
        print(f"settle_ns = {(settle - start) * 1e9:.1f}")
    print(f"hold_error_ps = {hold * 1e12:.3f}")
    print(f"residual_gain = {residual['gain']:.4f}")
    print(f"residual_lag_ns = {residual['lag'] * 1e9:.3f}")
    print(f"step_mismatch_pct = {response.step_mismatch_pct(measured_step, model, float(measured_step[0])):.2f}")


def check_figures(folder, result, vdd, name, kvco, first, cycles=CHECK_CYCLES):
    """Oscillator cycles in each feedback period, the filter's step toward lock in each reference cycle
    and the supplies' power, over cycles reference cycles from the reference edge at first."""
    period = 1 / REFERENCE_HZ
    data = result.vectors
    window = (data["time"] >= max(first - period / 2, ENABLE)) & (data["time"] <= first + (cycles + 0.5) * period)
    time = data["time"][window]
    tank = data[TANK[0]][window] - data[TANK[1]][window]
    _, counts = lockmeas.cycles_per_period(time, tank, data["v(fb)"][window], 0.0, vdd / 2)
    if counts.size != cycles:
        raise SimulationError(f"{name} holds {counts.size} whole feedback periods, not {cycles}")
    times, errors = lockmeas.phase_errors(time, data[REF][window], data[FB][window], vdd / 2)
    if times.size != cycles + 1:
        raise SimulationError(f"{name} holds {times.size} reference edges, not {cycles + 1}")
    steps = lockmeas.correction_steps(times, errors, data["time"], data[INTEGRAL], READ_LEAD, rising=kvco > 0)
    power = lockmeas.average_power(data["time"], data["i(vdd)"], vdd, times[0], times[-1])
    np.savetxt(folder / f"{name}_cycles.dat", np.column_stack([times[:-1], errors[:-1], counts, steps]),
               header="ref_edge_s error_s oscillator_cycles filter_step_toward_lock_v")
    print(f"{name}_first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"{name}_last_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"{name}_correction_mean_uv = {steps.mean() * 1e6:.2f}")
    print(f"fb_cycles = {lockmeas.farthest_count(counts, DIVIDE)}")
    print(f"correction_uv = {steps.min() * 1e6:.2f}")
    return power


def print_power(supply_w, logic_mw):
    """The core's supplies in lock plus the logic's power from its routed netlist."""
    print(f"supply_power_mw = {supply_w * 1e3:.3f}")
    print(f"logic_power_mw = {logic_mw:.3f}")
    print(f"power_mw = {supply_w * 1e3 + logic_mw:.3f}")


def tank_kicks(vdd):
    """A noiseless deck holds a balanced tank and divider, so both get a small split. The
    divider's split stays near its common mode (0.85 V at slow): a wider one left ngspice
    with no operating point at slow."""
    return [f"v(xcore.tankp)={vdd + 0.05:.3f}", f"v(xcore.tankn)={vdd - 0.05:.3f}",
            f"v(xcore.i)={vdd - 0.2:.3f}", f"v(xcore.ib)={vdd - 0.3:.3f}"]


# ---------------------------------------------------------------------------
# Forms
# ---------------------------------------------------------------------------
CHECKED = ("v(fb)", REF, FB, INTEGRAL, "i(vdd)", *TANK)


def two_run(session):
    """Settling pair with the behavioural oscillator and dividers, ten-cycle run on transistors.

    After the lock point, one lane measures the model's loop, the longest stretch, and then runs the
    settling lock run. The other fits the tuning, runs both free runs, the ten-cycle run and then the
    settling in-phase run."""
    point = lock_point(session)
    vdd, band, tail, code, vctrl = session.vdd, point["band"], point["tail"], point["code"], point["vctrl"]
    period = 1 / REFERENCE_HZ
    kicks = tank_kicks(vdd)
    core, ports = settling_core((LEVELS / "core.spice").read_text())
    (session.folder / "settling_core.spice").write_text(core + "\n")
    lanes = Lanes()

    def whole(ref_start, stop, enable):
        return deck_body(vdd, band, tail, code, vctrl, ref_start, stop, kicks, enable=enable)

    def settling(oscillator, ref_start, stop):
        return deck_body(vdd, band, tail, code, vctrl, ref_start, stop, oscillator=oscillator)

    def settling_run(name):
        model = lanes.get("model")
        oscillator, (edge, path) = lanes.get("settling_deck")
        start = edge - path + (PHASE_ERROR if name == "settle_lock" else 0)
        count = model["step_edges"] + (HOLD_CYCLES if name == "settle_lock" else 0)
        probes = ("v(ref)", "v(fb)", REF, FB, "v(vctrl)") if name == "settle_lock" else (REF, FB)
        stop = start + (count + 0.5) * period
        stage(f"{name}: {count} reference edges, behavioural oscillator and dividers, {SETTLE_STEP * 1e12:.0f} ps"
              " longest step")
        lanes.put(name, (start, transient(session, name, settling(oscillator, start, stop), stop, probes)))

    def model_lane():
        stage("varactor node at the lock point")
        lanes.put("varactor", varactor_node(session, band, tail, vctrl))
        lanes.put("model", loop_model(session, point, *lanes.get("varactor")))
        settling_run("settle_lock")

    def check_lane():
        stage("tuning fit for the behavioural oscillator")
        fit = tuning_fit(session, band, tail, vctrl, point["frequency"])
        oscillator = Oscillator(core, ports, fit, vctrl, *lanes.get("varactor"))
        stage("free runs to fb's first edge (settling deck) and second edge (whole deck, the pump off)")
        (edge,), path = free_run(session, "settle_free", settling(oscillator, None, FREE_RUN))
        lanes.put("settling_deck", (oscillator, (edge, path)))
        (first, edge), path = free_run(session, "loop_free", whole(None, WHOLE_FREE_RUN, WHOLE_FREE_RUN),
                                       WHOLE_FREE_RUN, 2)
        enable = 0.5 * (first + edge)

        # The ten-cycle run starts with fb late at the PFD's buffered inputs, by more than the
        # loop's static error and its drift over ten cycles, so the pump's charge has one sign.
        start = edge - path - CHECK_OFFSET
        stop = start + (CHECK_CYCLES + 0.5) * period
        stage(f"check: {CHECK_CYCLES} reference cycles on transistors from lock, {STEP * 1e12:.1f} ps steps")
        lanes.put("check", (start, transient(session, "check", whole(start, stop, enable), stop, CHECKED)))
        settling_run("settle_phase")

    lanes.run(model_lane, check_lane)
    found = lanes.found

    levels = [session.netlist, *(LEVELS / name for name in LEVEL_FILES)]
    print(f"mosfets = {count_mosfets(levels)}")
    print(f"settle_mosfets = {count_mosfets([*levels, session.folder / 'settling_core.spice'], top=SETTLING_CORE)}")
    results = {name: found[name][1] for name in ("settle_lock", "settle_phase")}
    settling_figures(session, found["model"], results, "settle_lock", "settle_phase", found["settle_lock"][0])

    stage("fb_cycles, correction_uv and power_mw from the run check (whole transistor deck)")
    power = check_figures(session.folder, found["check"][1], vdd, "check", point["kvco"], found["check"][0])
    print_power(power, point["logic_mw"])


def full(session):
    """Settling pair on the whole transistor deck; its lock run's first ten cycles give the count and correction."""
    point = lock_point(session)
    vdd, band, tail, code, vctrl = session.vdd, point["band"], point["tail"], point["code"], point["vctrl"]
    period = 1 / REFERENCE_HZ
    kicks = tank_kicks(vdd)

    def whole(ref_start, stop, enable):
        return deck_body(vdd, band, tail, code, vctrl, ref_start, stop, kicks, enable=enable)

    stage("varactor node at the lock point")
    model = loop_model(session, point, *varactor_node(session, band, tail, vctrl))
    stage("free run to fb's second edge, the pump off")
    (first, edge), path = free_run(session, "loop_free", whole(None, WHOLE_FREE_RUN, WHOLE_FREE_RUN), WHOLE_FREE_RUN, 2)
    enable = 0.5 * (first + edge)

    step_edges = model["step_edges"]
    starts = {"loop_closed": edge + PHASE_ERROR - path, "loop_phase": edge - path}
    stops = {"loop_closed": starts["loop_closed"] + (step_edges + HOLD_CYCLES + 0.5) * period,
             "loop_phase": starts["loop_phase"] + (step_edges + 0.5) * period}
    probes = {"loop_closed": ("v(ref)", "v(vctrl)", *CHECKED), "loop_phase": (REF, FB)}
    stage(f"lock and in-phase runs on transistors, {step_edges + HOLD_CYCLES} and {step_edges} reference edges"
          f" at {STEP * 1e12:.1f} ps steps")
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(starts, pool.map(
            lambda name: transient(session, name, whole(starts[name], stops[name], enable), stops[name], probes[name]),
            starts)))

    print(f"mosfets = {count_mosfets([session.netlist, *(LEVELS / name for name in LEVEL_FILES)])}")
    settling_figures(session, model, results, "loop_closed", "loop_phase", starts["loop_closed"])

    stage("fb_cycles and correction_uv from the first ten cycles of loop_closed, power_mw from its hold window")
    check_figures(session.folder, results["loop_closed"], vdd, "loop_closed", point["kvco"], starts["loop_closed"])
    data = results["loop_closed"].vectors
    times, _ = edge_record(results["loop_closed"], vdd, step_edges + HOLD_CYCLES + 1, "loop_closed")
    power = lockmeas.average_power(data["time"], data["i(vdd)"], vdd, times[-HOLD_CYCLES], data["time"][-1])
    print_power(power, point["logic_mw"])


FORMS = {"two_run": two_run, "full": full}


def main():
    form = os.environ.get("LOOP_FORM", "two_run")
    if form not in FORMS:
        raise SimulationError(f"LOOP_FORM is {form!r}, not one of {', '.join(FORMS)}")
    session = Session.from_environment(LEVEL_FILES)
    stage(f"form {form}")
    begun = monotonic()
    FORMS[form](session)
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    print(f"wall_s = {monotonic() - begun:.0f}")


if __name__ == "__main__":
    command("loop", main)
