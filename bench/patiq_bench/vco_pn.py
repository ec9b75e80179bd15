# ---------------------------------------------------------------------------
# vco_pn.py: oscillator phase noise from kicks and .noise
# ---------------------------------------------------------------------------
"""Bench `vco_pn`. The ISF comes from small charge kicks in one transient of the tank
deck at 8.0 GHz, the sources from .noise at the cycle's bias points, and the two are
combined by the method of "A General Theory of Phase Noise in Electrical Oscillators".
Every figure is an estimate (schematic)."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from patiq import phasenoise
from patiq.technique import choose
from patiq.tuning import measure_tone
from patiq.waveform import MeasurementError

from . import spice
from .tank import WINDOW, tank_body
from .technique import _netlist_text, _statements
from .technique import measure as budget_sweep
from .tuning import KVCO_HALF_SPAN, operating_point, tone

TARGET = 8.0e9
OFFSET = 1e6
OFFSETS = np.logspace(4, 8, 21)
GROUPS = ("pair", "tail", "tank", "varactor", "loads")
WORKERS = 2

# Kicks: 32 phases over the cycle, 16 cycles apart, each 1 % of C_eff*A0 in a 2 ps
# triangle. The first 8 cycles after a kick are left out while the amplitude settles.
KICKS = 32
KICK_CYCLES = 16
SETTLE_CYCLES = 8
KICK_SHARE = 0.01
KICK_WIDTH = 2e-12
HARMONICS = 5
STEPS_PER_CYCLE = 200
START = 2e-9
FIRST_KICK = 3e-9

# Bias points: the unkicked cycle before the first kick, sampled at 32 phases
PHASES = 32

# Check of the tail's mean term: frequency pushing by a DC current into the tail node
PUSH = 100e-6
PUSH_RUN = 8e-9
PUSH_STEP = 1e-12


# ---------------------------------------------------------------------------
# Oscillator cell topology
# ---------------------------------------------------------------------------
@dataclass
class Topology:
    ports: list
    pair: list                      # [(instance, drain, source)] in netlist order
    control: str                    # the varactors' control node
    groups: dict = field(default_factory=dict)   # instance -> group


def _elements(statements):
    for line in statements:
        tokens = line.split()
        if not tokens or tokens[0][0].lower() not in "xmrc":
            continue
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        if len(plain) < 3:
            continue
        model = tokens[plain[-1]].lower()
        nodes = [token.lower() for token in tokens[1:plain[-1]]]
        yield tokens[0].lower(), nodes, model, " ".join(tokens).lower()


def topology(text, cell="vco"):
    """Pair, varactors, bank and tail of the oscillator cell, found from its connections."""
    statements = _statements(text)
    heads = [index for index, line in enumerate(statements) if line.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise ValueError(f"the netlist holds {len(heads)} definitions of {cell}, not one")
    ends = [index for index in range(heads[0], len(statements)) if statements[index].lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{cell} has no .ends")
    ports = [token.lower() for token in statements[heads[0]].split()[2:] if "=" not in token]
    tank = set(ports[:2])
    elements = list(_elements(statements[heads[0] + 1:ends[0]]))

    pair, varactors, control = [], [], set()
    for name, nodes, model, line in elements:
        if "mos" not in model or len(nodes) < 3:
            continue
        if {nodes[0], nodes[1]} == tank:
            pair.append((name, nodes[0], nodes[2]))
        elif "rfmode=1" in line and nodes[1] in tank:
            varactors.append(name)
            control.add(nodes[0])
    if len(pair) != 2:
        raise ValueError(f"{cell} has {len(pair)} cross-coupled devices on its tank ports, not two")
    if len(control) != 1:
        raise ValueError(f"{cell} has {len(control)} varactor control nodes, not one")
    control = control.pop()

    # bank: nets one capacitor from the tank, and nets one resistor from those
    bank = set()
    for name, nodes, model, line in elements:
        if model.startswith("cap") and model != "cparasitic" and tank & set(nodes):
            bank |= set(nodes) - tank - {ports[-1]}
    for name, nodes, model, line in elements:
        if model.startswith("r") and bank & set(nodes):
            bank |= set(nodes) - {ports[-1], ports[-2]}

    groups = {}
    for name, nodes, model, line in elements:
        if name in [device for device, *_ in pair]:
            groups[name] = "pair"
        elif name in varactors or (control not in ports and control in nodes):
            groups[name] = "varactor"
        elif bank & set(nodes) or set(nodes[:2]) == tank:
            groups[name] = "tank"
        else:
            groups[name] = "tail"
    return Topology(ports=ports, pair=pair, control=control, groups=groups)


def _top_nets(body, topo):
    """Cell node -> deck net, through the bench's xvco line."""
    found = [line.split() for line in body.splitlines() if line.startswith("xvco ")]
    if len(found) != 1 or len(found[0]) != len(topo.ports) + 2:
        raise ValueError("the tank deck's xvco line does not match the cell's ports")
    ports = dict(zip(topo.ports, found[0][1:-1]))
    return lambda node: ports.get(node, f"xvco.{node}")


def group_of(device, topo):
    """Group of a noise generator named as ngspice prints it (n.xvco.xm1.nsg13_lv_nmos)."""
    path = device.split(".")[1:-1]
    if not path:
        raise ValueError(f"no instance in the noise name {device}")
    if path[0] == "xvco":
        return topo.groups.get(path[1], "tail") if len(path) > 1 else "tail"
    if path[0] == "xribias":
        return "tail"
    return "loads"


# ---------------------------------------------------------------------------
# ngspice ASCII raw files
# ---------------------------------------------------------------------------
def read_raw(path):
    """{name: real vector} of an ASCII raw file of one plot."""
    text = Path(path).read_text(errors="replace")
    counts = {key: re.search(rf"^No\. {key}:\s*(\d+)", text, re.M) for key in ("Variables", "Points")}
    if not all(counts.values()) or "Values:" not in text or "\nVariables:" not in text:
        raise spice.SimulationError(f"{path} is not an ASCII raw file")
    variables, points = (int(counts[key][1]) for key in ("Variables", "Points"))
    head, values = text.split("Values:", 1)
    listed = head.split("\nVariables:", 1)[1].strip("\n").splitlines()
    if len(listed) != variables:
        raise spice.SimulationError(f"{path} lists {len(listed)} variables, not {variables}")
    names = [line.split("\t")[2] if line.count("\t") >= 2 else line.split()[1] for line in listed]
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise spice.SimulationError(f"{path} holds a value that is not a number") from None
    if numbers.size != points * (variables + 1):
        raise spice.SimulationError(f"{path} holds {numbers.size} numbers, not {points * (variables + 1)}")
    table = numbers.reshape(points, variables + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def device_densities(vectors):
    """{device: output noise density squared} of every device's total in a noise1 plot."""
    names = set(vectors)
    found = {}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum" or " " in name:
            continue
        cuts = [index for index, char in enumerate(name) if char == "_" and index > len("onoise")]
        if any(name[:cut] in names for cut in cuts):
            continue
        found[name[len("onoise_"):]] = vectors[name] ** 2
    if not found:
        raise spice.SimulationError("the noise plot holds no device contributions")
    return found


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def _without_tank(body):
    return [line for line in body.splitlines() if not line.startswith(("xcoil ", ".ic ", ".options ", ".tran "))]


def bias_deck(vdd, band, vctrl, tail, outp, outn, topo, carrier):
    """The loaded oscillator with its tank ports held at one phase of the cycle.

    The coil is left out (its loss enters from its own ac run), and the current into the
    held ports is read as 1 V/A, positive as a kick from outn into outp. Test currents
    across each pair device and into the tail node give the signs of the low-frequency
    transfers."""
    body = tank_body(vdd, band, vctrl, tail, 1e-9)
    net = _top_nets(body, topo)
    tail_node = net(topo.pair[0][2])
    (_, drain_p, source_p), (_, drain_n, source_n) = topo.pair
    lines = _without_tank(body) + [
        "",
        "* one bias point of the cycle",
        f"vhold_p outp 0 dc {outp:.6f} ac 0",
        f"vhold_n outn 0 dc {outn:.6f}",
        "hsense sense 0 poly(2) vhold_p vhold_n 0 0.5 -0.5",
        f"itest_tail 0 {tail_node} dc 0 ac 1 90",
        f"itest_p {net(drain_p)} {net(source_p)} dc 0 ac 1 0",
        f"itest_n {net(drain_n)} {net(source_n)} dc 0 ac 0 0",
        f".noise v(sense) vhold_p dec 5 {OFFSETS[0]:.4g} {OFFSETS[-1]:.4g} 1",
    ]
    commands = [
        "set filetype=ascii",
        "setplot noise1",
        "write {name}_low.raw",
        f"noise v(sense) vhold_p lin 2 {carrier:.6g} {carrier * 1.001:.6g} 1",
        "setplot noise3",
        "write {name}_white.raw",
    ]
    if topo.control not in topo.ports:
        commands += [f"noise v({net(topo.control)}) vhold_p dec 5 {OFFSETS[0]:.4g} {OFFSETS[-1]:.4g} 1",
                     "setplot noise5", "write {name}_control.raw"]
    commands += [
        "ac lin 1 1e5 1e5",
        "let tail_transfer = imag(v(sense))",
        "let pair_p_transfer = real(v(sense))",
        "print tail_transfer pair_p_transfer",
        "alter itest_p acmag=0",
        "alter itest_n acmag=1",
        "ac lin 1 1e5 1e5",
        "let pair_n_transfer = real(v(sense))",
        "print pair_n_transfer",
    ]
    return "\n".join(lines), commands


def kick_deck(vdd, band, vctrl, tail, period, charge):
    """The tank deck with a train of differential charge kicks from outn into outp."""
    times = FIRST_KICK + np.arange(KICKS) * (KICK_CYCLES + 1 / KICKS) * period
    stop = times[-1] + KICK_CYCLES * period
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    step = period / STEPS_PER_CYCLE
    lines = tank_body(vdd, band, vctrl, tail, stop).splitlines()
    lines = [f".tran {step:.4g} {stop:.6g} {START:.4g} {step:.4g}" if line.startswith(".tran ") else line
             for line in lines]
    lines += ["", "* charge kicks", "ikick outn outp pwl(" + " ".join(points) + ")"]
    return "\n".join(lines), times


def coil_deck(start, stop):
    return "\n".join([
        "xcoil p n ct coil",
        "vct ct 0 0",
        "idrive n p dc 0 ac 1",
        f".ac lin 161 {start:.4g} {stop:.4g}",
    ])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def coil_admittance(session, frequency):
    """Admittance across the coil's ends at the frequency (centre tap at ground)."""
    probes = ("real(v(p)-v(n))", "imag(v(p)-v(n))")
    vectors = session.run("vco_pn_coil", coil_deck(0.75 * frequency, 1.25 * frequency), probes).vectors
    sweep = vectors["time"]
    impedance = complex(np.interp(frequency, sweep, vectors[probes[0]]), np.interp(frequency, sweep, vectors[probes[1]]))
    admittance = 1 / impedance
    if admittance.imag >= 0 or admittance.real <= 0:
        raise ValueError("the coil is not a lossy inductor at the carrier")
    return admittance


def pushing(session, band, vctrl, tail, topo):
    """df/dI for a DC current into the pair's common source, from two tones of +-PUSH."""
    found = []
    for current in (-PUSH, PUSH):
        body = tank_body(session.vdd, band, vctrl, tail, PUSH_RUN)
        node = _top_nets(body, topo)(topo.pair[0][2])
        lines = [f".tran {PUSH_STEP:.3g} {PUSH_RUN:.4g} 0 {PUSH_STEP:.3g}" if line.startswith(".tran ") else line
                 for line in body.splitlines()]
        lines += ["", "* DC current into the pair's common source", f"ipush 0 {node} dc {current:.4g}"]
        name = f"vco_pn_push_{'minus' if current < 0 else 'plus'}"
        data = session.run(name, "\n".join(lines), ("v(outp)-v(outn)",)).vectors
        found.append(measure_tone(data["time"], data["v(outp)-v(outn)"], PUSH_RUN / 2).frequency)
    return (found[1] - found[0]) / (2 * PUSH)


def kicked_run(session, band, vctrl, tail, period, charge):
    body, times = kick_deck(session.vdd, band, vctrl, tail, period, charge)
    data = session.run(f"vco_pn_kicks_b{band:02d}_t{tail:02d}", body, ("v(outp)", "v(outn)")).vectors
    found = phasenoise.kick_response(data["time"], data["v(outp)"] - data["v(outn)"], times, charge,
                                     settle_cycles=SETTLE_CYCLES)
    return found, data


def bias_points(data, found):
    """Tank port voltages at the phase grid over the last unkicked cycle."""
    grid = (np.arange(PHASES) + 0.5) / PHASES
    times = found.origin + grid * found.period
    if times[0] < data["time"][0]:
        raise MeasurementError("no whole cycle before the first kick")
    return 2 * math.pi * grid, np.interp(times, data["time"], data["v(outp)"]), np.interp(times, data["time"], data["v(outn)"])


def bias_noise(session, band, vctrl, tail, outp, outn, topo, carrier):
    """Per-phase densities of every device, the transfer signs and the control node's noise."""
    def one(index):
        name = f"vco_pn_bias_{index:02d}"
        body, commands = bias_deck(session.vdd, band, vctrl, tail, outp[index], outn[index], topo, carrier)
        result = session.run(name, body, commands=[command.format(name=name) for command in commands])
        low = device_densities(read_raw(session.folder / f"{name}_low.raw"))
        white = device_densities(read_raw(session.folder / f"{name}_white.raw"))
        control = None
        if topo.control not in topo.ports:
            control = read_raw(session.folder / f"{name}_control.raw")["onoise_spectrum"] ** 2
        signs = {key: result[f"{key}_transfer"] for key in ("tail", "pair_p", "pair_n")}
        return low, white, control, signs

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, range(len(outp))))


def _sources(points, topo):
    devices = sorted(points[0][0])
    if any(sorted(point[0]) != devices or sorted(point[1]) != devices for point in points):
        raise spice.SimulationError("the noise runs list different devices")
    pair_sign = {topo.pair[0][0]: "pair_p", topo.pair[1][0]: "pair_n"}
    sources = []
    for device in devices:
        group = group_of(device, topo)
        low = np.array([point[0][device] for point in points])
        white = np.array([point[1][device][0] for point in points])
        instance = device.split(".")[2] if device.split(".")[1] == "xvco" else ""
        if group == "pair":
            sign = np.array([point[3][pair_sign[instance]] for point in points])
        elif group == "tail":
            sign = np.array([point[3]["tail"] for point in points])
        else:
            sign = None
        sources.append(phasenoise.Source(name=device, group=group, white=white, low=low, sign=sign))
    return sources


def kvco_at(session, band, vctrl, tail):
    below, above = max(WINDOW[0], vctrl - KVCO_HALF_SPAN), min(WINDOW[1], vctrl + KVCO_HALF_SPAN)
    return (tone(session, band, above, tail).frequency - tone(session, band, below, tail).frequency) / (above - below)


def phase_noise(session, band, vctrl, tail, kvco=None, temperature=None):
    """Estimated single-sideband phase noise of the oscillator at (band, vctrl, tail).

    Returns offsets_hz, total_dbc_hz and by_source (dBc/Hz at each offset), carrier_hz,
    flicker_corner_hz and the ISF and its run, from the kicked transient and .noise."""
    if temperature is None:
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise ValueError("SIGNOFF_TEMP is not set: run this through signoff")
    topo = topology(_netlist_text(session.netlist))
    start = tone(session, band, vctrl, tail)
    admittance = coil_admittance(session, start.frequency)
    inductance = -1 / (2 * math.pi * start.frequency * admittance.imag)
    capacitance = 1 / ((2 * math.pi * start.frequency) ** 2 * inductance)
    charge = KICK_SHARE * capacitance * start.amplitude
    if kvco is None:
        kvco = kvco_at(session, band, vctrl, tail)

    # ISF from the kicks
    found, data = kicked_run(session, band, vctrl, tail, 1 / start.frequency, charge)
    carrier = 1 / found.period
    fit = phasenoise.fourier_fit(found.phases, found.sensitivity, HARMONICS)
    phases, outp, outn = bias_points(data, found)
    isf = phasenoise.fourier_eval(fit, phases)
    scattered = float(np.sqrt(np.mean((phasenoise.fourier_eval(fit, found.phases) - found.sensitivity) ** 2)))

    # sources at the bias points
    points = bias_noise(session, band, vctrl, tail, outp, outn, topo, carrier)
    sources = _sources(points, topo)
    white = {group: np.zeros(OFFSETS.size) for group in GROUPS}
    low = {group: np.zeros(OFFSETS.size) for group in GROUPS}
    devices = {}
    for source in sources:
        part_white, part_low = phasenoise.source_terms(isf, source, OFFSETS)
        white[source.group] += part_white
        low[source.group] += part_low
        devices[source.name] = (source.group, part_white + part_low)
    coil = phasenoise.thermal_density(admittance.real, temperature)
    white["tank"] += phasenoise.stationary_term(isf, coil, OFFSETS)
    control = np.zeros(OFFSETS.size)
    if points[0][2] is not None:
        control = np.mean([point[2] for point in points], axis=0)
    low["varactor"] += phasenoise.tuning_term(kvco, control, OFFSETS)

    transfer = np.array([point[3]["tail"] for point in points])
    push_isf = float(np.mean(isf * transfer)) / (2 * math.pi)
    push_tone = pushing(session, band, vctrl, tail, topo)

    by_group = {group: white[group] + low[group] for group in GROUPS}
    total = sum(by_group.values())
    quiet = 1e-30
    return {
        "offsets_hz": OFFSETS.copy(),
        "total_dbc_hz": phasenoise.decibels(total),
        "by_source": {group: phasenoise.decibels(by_group[group] + quiet) for group in GROUPS},
        "carrier_hz": carrier,
        "flicker_corner_hz": phasenoise.flicker_corner(OFFSETS, sum(white.values()), sum(low.values())),
        "white": white,
        "low": low,
        "devices": devices,
        "isf_rad_per_coulomb": isf,
        "isf_phases": phases,
        "gamma_rms": float(np.sqrt(np.mean(phasenoise.normalised_isf(isf, capacitance, start.amplitude) ** 2))),
        "gamma_dc": float(np.mean(phasenoise.normalised_isf(isf, capacitance, start.amplitude))),
        "kick_scatter": scattered / float(np.sqrt(np.mean(isf ** 2))),
        "fit_residual_s": found.residual,
        "kicks": found.phases.size,
        "charge_c": charge,
        "amplitude_v": start.amplitude,
        "capacitance_f": capacitance,
        "coil_density": coil,
        "kvco_hz_per_v": kvco,
        "control_internal": topo.control not in topo.ports,
        "pushing_isf_hz_per_a": push_isf,
        "pushing_tone_hz_per_a": push_tone,
    }


def at_offset(values, offset=OFFSET):
    return float(np.interp(math.log(offset), np.log(OFFSETS), np.asarray(values, float)))


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------
def main():
    session = spice.Session.from_environment()
    rows, _, _ = budget_sweep(session)
    chosen = choose(rows)
    point = operating_point(session, TARGET, chosen.code)
    result = phase_noise(session, point["band"], point["vctrl"], chosen.code, kvco=point["kvco"])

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

    budget_tank, budget_tail = (10 * math.log10(chosen.tank), 10 * math.log10(chosen.tail))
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
        "tail_code": chosen.code,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"vco_pn: {failure}", file=sys.stderr)
        sys.exit(1)
