# ---------------------------------------------------------------------------
# blocks.py: block measurements and netlist helpers shared by benches
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from patiq import operating, phasenoise, pumpgain
from patiq.technique import (OFFSET, Point, budget, choose, harmonics, in_phase, mean_input_resistance,
                             parallel_resistance)
from patiq.tuning import LEAST_AMPLITUDE, locate, measure_tone, nearest_band
from patiq.waveform import MeasurementError, crossings

from .spice import ROOT, SimulationError, read_vectors, side_by_side

REFERENCE_HZ = 250e6
DIVIDE = 32


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
def statements(text):
    """Lines of a netlist with every '+' continuation joined to its statement."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def netlist_text(path, depth=0):
    """The netlist with its .include files read in, so that a cell is found wherever it sits."""
    if depth > 4:
        raise ValueError(f"{path}: includes nest too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include" and len(words) > 1:
            target = Path(words[1].strip().strip("'\""))
            lines.append(netlist_text(target if target.is_absolute() else Path(path).parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def ports(text, cell):
    heads = [line.split() for line in statements(text) if line.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise ValueError(f"the netlist holds {len(heads)} definitions of {cell}, not one")
    return [token.lower() for token in heads[0][2:] if "=" not in token]


def instance(text, cell, name, nets):
    """An instance line with each port wired by name; a port missing from nets is an error."""
    names = ports(text, cell)
    missing = [port for port in names if port not in nets]
    if missing:
        raise ValueError(f"{cell} has ports {', '.join(missing)} that this bench does not wire")
    return " ".join([name, *(nets[port] for port in names), cell])


def wide_detector(text, vss="0"):
    """The wide-pulse detector on the PFD's upb and dnb, with its output wire, as in the core."""
    nets = {"upb": "upb", "dnb": "dnb", "phase_wide": "wide", "vdd": "vdd", "vss": vss}
    return [instance(text, "phase_wide", "xwide", nets), f"xw_wide wide {vss} cparasitic C=5f"]


def internal_nodes(text, cell):
    """Nodes of a cell that are not its ports (for .ic)."""
    lines = statements(text)
    start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell])
    outside = set(ports(text, cell))
    nodes = set()
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        tokens = line.split()
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        if tokens and tokens[0][0] in "xXrRcC" and len(plain) >= 3:
            nodes |= {token.lower() for token in tokens[1:plain[-1]]}
    return sorted(nodes - outside - {"0"})


@dataclass
class Topology:
    ports: list
    pair: list                      # [(instance, drain, source)] in netlist order
    control: str                    # the varactors' control node
    groups: dict = field(default_factory=dict)   # instance -> group


def _elements(lines):
    for line in lines:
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
    lines = statements(text)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise ValueError(f"the netlist holds {len(heads)} definitions of {cell}, not one")
    ends = [index for index in range(heads[0], len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{cell} has no .ends")
    names = [token.lower() for token in lines[heads[0]].split()[2:] if "=" not in token]
    tank = set(names[:2])
    elements = list(_elements(lines[heads[0] + 1:ends[0]]))

    # a varactor's gate sits on the tank or one coupling capacitor from it
    coupled = set(tank)
    for name, nodes, model, line in elements:
        if model.startswith("cap") and model != "cparasitic" and len(nodes) == 2 and tank & set(nodes):
            coupled |= set(nodes)
    pair, varactors, control, gates = [], [], set(), set()
    for name, nodes, model, line in elements:
        if "mos" not in model or len(nodes) < 3:
            continue
        if {nodes[0], nodes[1]} == tank:
            pair.append((name, nodes[0], nodes[2]))
        elif "rfmode=1" in line and nodes[1] in coupled:
            varactors.append(name)
            control.add(nodes[0])
            gates.add(nodes[1])
    if len(pair) != 2:
        raise ValueError(f"{cell} has {len(pair)} cross-coupled devices on its tank ports, not two")
    if len(control) != 1:
        raise ValueError(f"{cell} has {len(control)} varactor control nodes, not one")
    control = control.pop()

    # bank: nets one capacitor from the tank, and nets one resistor from those
    bank = set()
    for name, nodes, model, line in elements:
        if model.startswith("cap") and model != "cparasitic" and tank & set(nodes):
            bank |= set(nodes) - tank - gates - {names[-1]}
    for name, nodes, model, line in elements:
        if model.startswith("r") and bank & set(nodes):
            bank |= set(nodes) - {names[-1], names[-2]}

    # the gates' bias network: through resistors, and through a device whose gate it drives
    bias = gates - tank
    grown = True
    while grown:
        before = len(bias)
        for name, nodes, model, line in elements:
            if (model.startswith("r") and bias & set(nodes)) or ("mos" in model and len(nodes) > 2 and nodes[1] in bias):
                bias |= set(nodes[:3]) - set(names)
        grown = len(bias) > before

    groups = {}
    for name, nodes, model, line in elements:
        if name in [device for device, *_ in pair]:
            groups[name] = "pair"
        elif name in varactors or (control not in names and control in nodes) or bias & set(nodes):
            groups[name] = "varactor"
        elif bank & set(nodes) or set(nodes[:2]) == tank:
            groups[name] = "tank"
        else:
            groups[name] = "tail"
    return Topology(ports=names, pair=pair, control=control, groups=groups)


# ---------------------------------------------------------------------------
# Code sources
# ---------------------------------------------------------------------------
AMP_CODE = operating.DEFAULT_AMP_CODE


def code_sources(name, code, width, vdd, bus=False):
    """One source a bit. A bus names its nodes name[bit] and lists them from the top bit, as the core's ports."""
    if not 0 <= code < 2 ** width:
        raise ValueError(f"{name} code {code} is outside 0..{2 ** width - 1}")
    if bus:
        return [f"v{name}{bit} {name}[{bit}] 0 {vdd * (code >> bit & 1):g}" for bit in reversed(range(width))]
    return [f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(width)]


def core_codes(vdd, band, tail, icp, amp=AMP_CODE):
    """Sources of every code bus of patiq_core."""
    lines = []
    for name, code, width in (("band", band, 4), ("tail", tail, 5), ("icp", icp, 3), ("amp", amp, 4)):
        lines += code_sources(name, code, width, vdd, bus=True)
    return lines


# ---------------------------------------------------------------------------
# Oscillator deck
# ---------------------------------------------------------------------------
WINDOW = (0.35, 0.80)
VMID = 0.575
MAX_STEP = 2.2e-12

# instances that make the tail's reference current, for noise grouping
BIAS_INSTANCES = ("xbandgap", "xbias", "xdiode_cp")


def bias_lines(vdd):
    """Bandgap and bias block at pump code 4 and amplitude code 0; ibias_cp is loaded by a diode."""
    return [
        "xbandgap vbg vdd vdd 0 bandgap",
        f"vicp2 icp2 0 {vdd}",
        "xbias vbg icp2 0 0 0 0 0 0 ibias_cp ibias ibias_cml vmid vlo vhi vamp vdd 0 bias",
        "xdiode_cp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
    ]


def tank_body(vdd, band, vctrl, tail, stop, temperature=None):
    """The VCO on its coil, loaded by the divider's inputs and the peak detector.

    settle is low, as in a count window. A temperature, when given, overrides the corner's."""
    bands = " ".join(f"band{bit}" for bit in (3, 2, 1, 0))
    tails = " ".join(f"tail{bit}" for bit in (4, 3, 2, 1, 0))
    lines = [
        "* supplies and codes",
        f"vtank vddt 0 {vdd}",
        f"vsupply vdd 0 {vdd}",
        f"vvctrl vctrl 0 {vctrl:.4f}",
        f"ven en 0 {vdd}",
        "vsettle settle 0 0",
        *code_sources("band", band, 4, vdd),
        *code_sources("tail", tail, 5, vdd),
        "",
        "* reference currents from the bandgap and the bias block",
        *bias_lines(vdd),
        "",
        "* tank",
        "xcoil outp outn vddt coil",
        f"xvco outp outn vctrl {bands} {tails} en settle ibias vddt 0 vco",
        "",
        "* next stages",
        "xpeak outp outn vpk vdd 0 peak_det",
        "xdiv outp outn i ib q qb ibias_cml vdd 0 cml_div2",
        "xw_tankp outp 0 cparasitic C=2f",
        "xw_tankn outn 0 cparasitic C=2f",
        "xload_i i 0 cparasitic C=8f",
        "xload_ib ib 0 cparasitic C=8f",
        "xload_q q 0 cparasitic C=8f",
        "xload_qb qb 0 cparasitic C=8f",
        "",
        f".ic v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}",
        ".options method=trap",
        f".tran {MAX_STEP:.3g} {stop:.4g} 0 {MAX_STEP:.3g}",
    ]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Tone and operating point
# ---------------------------------------------------------------------------
# half span of every Kvco difference
KVCO_HALF_SPAN = 0.05

# Each point starts from a 100 mV differential kick. The amplitude settles inside
# 1 ns, so 2 ns of settling and 1.6 ns (13 cycles) of measurement are enough.
TONE_SETTLE = 2.0e-9
TONE_MEASURE = 1.6e-9


def tone(session, band, vctrl, tail, temperature=None):
    """Frequency, differential amplitude and tank supply current of one band at one vctrl."""
    stop = TONE_SETTLE + TONE_MEASURE
    name = f"tone_b{band:02d}_t{tail:02d}_v{round(vctrl * 1e4):05d}"
    if temperature is not None:
        name += f"_{'m' if temperature < 0 else 'p'}{abs(round(temperature)):03d}c"
    body = tank_body(session.vdd, band, vctrl, tail, stop, temperature)
    result = session.run(name, body, probes=("v(outp)-v(outn)", "i(vtank)"))
    data = result.vectors
    found = measure_tone(data["time"], data["v(outp)-v(outn)"], TONE_SETTLE)
    late = data["time"] >= TONE_SETTLE
    found.current = -float(np.mean(data["i(vtank)"][late]))
    return found


def tone_series(session, band, points, tail, temperature=None):
    """tone at each vctrl of points, one ngspice process a band.

    Each point is its own transient from a fresh operating point and the same kick, after
    alterparam and reset; only the model loading is shared, about a fifth of a lone tone."""
    points = [float(vctrl) for vctrl in points]
    if not points:
        raise ValueError("a tone series needs at least one vctrl")
    stop = TONE_SETTLE + TONE_MEASURE
    name = f"tones_b{band:02d}_t{tail:02d}"
    if temperature is not None:
        name += f"_{'m' if temperature < 0 else 'p'}{abs(round(temperature)):03d}c"
    probes = ("v(outp)-v(outn)", "i(vtank)")
    source = f"vvctrl vctrl 0 {points[0]:.4f}"
    body = tank_body(session.vdd, band, points[0], tail, stop, temperature)
    if source not in body:
        raise ValueError("the tank deck holds no vctrl source to step")
    body = body.replace(source, f".param tone_vctrl = {points[0]:.4f}\nvvctrl vctrl 0 {{tone_vctrl}}")
    commands = []
    for index, vctrl in enumerate(points):
        if index:
            commands += [f"alterparam tone_vctrl = {vctrl:.4f}", "reset", "run"]
        commands.append(f"wrdata {name}_{index:02d}.dat " + " ".join(probes))
    session.run(name, body, commands=commands)
    found = []
    for index, vctrl in enumerate(points):
        data = read_vectors(session.folder / f"{name}_{index:02d}.dat", list(probes))
        if data["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: the run at {vctrl:.4f} V ends at {data['time'][-1]:.4g} s")
        result = measure_tone(data["time"], data["v(outp)-v(outn)"], TONE_SETTLE)
        late = data["time"] >= TONE_SETTLE
        result.current = -float(np.mean(data["i(vtank)"][late]))
        found.append(result)
    return found


def operating_point(session, target, tail, refine=4, measured=None):
    """Band, vctrl and Kvco that put the VCO at target.

    The band comes from a bisection at vmid (about five points), or from measured, the
    (points, curves) pair of an earlier band sweep. Up to refine secant steps then
    move vctrl inside the window, and Kvco is taken across the final vctrl."""
    vmid = VMID
    low, high = WINDOW
    if measured is not None:
        band, vctrl = locate(*measured, target, vmid)
    else:
        band, vctrl = nearest_band(lambda code: tone(session, code, vmid, tail).frequency, target), vmid
    below, above = vctrl - KVCO_HALF_SPAN, vctrl + KVCO_HALF_SPAN
    slope = (tone(session, band, above, tail).frequency - tone(session, band, below, tail).frequency) / (above - below)
    if slope <= 0:
        raise ValueError(f"band {band} does not rise with vctrl")

    for _ in range(refine):
        found = tone(session, band, vctrl, tail)
        error = found.frequency - target
        if abs(error) < 1e-4 * target:
            break
        vctrl = float(np.clip(vctrl - error / slope, low, high))
    else:
        found = tone(session, band, vctrl, tail)
    if abs(found.frequency - target) > 1e-3 * target:
        raise ValueError(f"band {band} reaches {found.frequency / 1e9:.4f} GHz, not {target / 1e9:.4f} GHz")

    # Kvco across the final vctrl, clipped to the pump's window
    return {"band": band, "vctrl": vctrl, "kvco": kvco_at(session, band, vctrl, tail), "frequency": found.frequency,
            "amplitude": found.amplitude}


def kvco_at(session, band, vctrl, tail):
    below, above = max(WINDOW[0], vctrl - KVCO_HALF_SPAN), min(WINDOW[1], vctrl + KVCO_HALF_SPAN)
    return (tone(session, band, above, tail).frequency - tone(session, band, below, tail).frequency) / (above - below)


# ---------------------------------------------------------------------------
# Tail-code choice: probed copy of the oscillator cell
# ---------------------------------------------------------------------------
def probed_cell(text, cell="vco", name="vco_probed"):
    """The cell renamed, with a 0 V source in the gate and the drain of each cross-coupled device.

    Kit MOSFETs report no terminal currents in transient, so the pair's own current is read
    through these sources. The devices and every other element are left as they are.
    Returns the subcircuit text and the sources on each tank port, as {"gate"|"drain": {port: [...]}}."""
    lines = statements(text)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(heads) != 1:
        raise ValueError(f"the netlist holds {len(heads)} definitions of {cell}, not one")
    start = heads[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{cell} has no .ends")

    header = lines[start].split()
    names = [token.lower() for token in header[2:] if "=" not in token]
    if len(names) < 2:
        raise ValueError(f"{cell} has fewer than two ports")
    tank = names[:2]
    sources = {"gate": {port: [] for port in tank}, "drain": {port: [] for port in tank}}

    body = [" ".join([header[0], name] + header[2:])]
    for line in lines[start + 1:ends[0]]:
        tokens = line.split()
        crossed = (len(tokens) > 5 and tokens[0][0] in "xXmM" and "mos" in tokens[5].lower()
                   and {tokens[1].lower(), tokens[2].lower()} == set(tank))
        if not crossed:
            body.append(line)
            continue
        device = tokens[0].lower()
        drain, gate = tokens[1].lower(), tokens[2].lower()
        body.append(f"vdrain_{device} {drain} {device}_d 0")
        body.append(f"vgate_{device} {gate} {device}_g 0")
        body.append(" ".join([tokens[0], f"{device}_d", f"{device}_g"] + tokens[3:]))
        sources["drain"][drain].append(f"vdrain_{device}")
        sources["gate"][gate].append(f"vgate_{device}")
    body.append(lines[ends[0]])

    if not all(sources["gate"].values()):
        raise ValueError(f"{cell} has no cross-coupled pair on {tank[0]} and {tank[1]}")
    return "\n".join(body), sources


# ---------------------------------------------------------------------------
# Tail-code choice: runs at the corner
# ---------------------------------------------------------------------------
BUDGET_BAND = 8
CODES = tuple(range(3, 32, 2))

# Share of the power budget that the tank may draw at the chosen code. With the tail
# filter in place the tank term falls with amplitude up to the DAC's top at every corner,
# so the power share, not the noise alone, bounds the choice and leaves trim reserve.
OSCILLATOR_POWER = 7e-3

# Finer than the tone runs (100 steps a cycle), because the in-phase gate current is
# a small part of a mostly capacitive current and is read up to the ninth harmonic.
BUDGET_STEP = 1.25e-12
BUDGET_SETTLE = 4e-9
BUDGET_MEASURE = 4e-9
SETTLED = 0.01


def oscillator_deck(vdd, code, cell, name="vco_probed"):
    """The tone deck (coil, divider and peak detector), with the probed cell and a finer step."""
    body = tank_body(vdd, BUDGET_BAND, VMID, code, BUDGET_SETTLE + BUDGET_MEASURE)
    lines = body.splitlines()

    def only(start, end=""):
        found = [index for index, line in enumerate(lines) if line.startswith(start) and line.endswith(end)]
        if len(found) != 1:
            raise ValueError(f"the tone deck holds {len(found)} lines '{start}...{end}', not one")
        return found[0]

    lines[only("xvco ", " vco")] = lines[only("xvco ", " vco")][:-len("vco")] + name
    lines[only(".tran ")] = (f".tran {BUDGET_STEP:.3g} {BUDGET_SETTLE + BUDGET_MEASURE:.4g} {BUDGET_SETTLE:.4g} "
                             f"{BUDGET_STEP:.3g}")

    # With the gate and drain sources in place, the operating point under the deck's .ic
    # does not converge at the fast corner, so the tank is started by a 20 ps current kick
    # of 200 fC (about 0.35 V across the tank) instead.
    lines[only(".ic ")] = "ikick outp outn pwl(0 0 10p 10m 30p 10m 40p 0)"
    return "\n".join([cell] + lines)


def tail_noise_deck(vdd, code):
    """The VCO with both tank ports at vdd through a sense source, read as 1 V/A."""
    bands = " ".join(f"band{bit}" for bit in (3, 2, 1, 0))
    tails = " ".join(f"tail{bit}" for bit in (4, 3, 2, 1, 0))
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vvctrl vctrl 0 dc {VMID:.4f} ac 1",
        f"ven en 0 {vdd}",
        "vsettle settle 0 0",
        *code_sources("band", BUDGET_BAND, 4, vdd),
        *code_sources("tail", code, 5, vdd),
        *bias_lines(vdd),
        "vsense vdd top 0",
        "hsense sense 0 vsense 1",
        f"xvco top top vctrl {bands} {tails} en settle ibias vdd 0 vco",
        ".noise v(sense) vvctrl dec 10 1e5 1e7",
    ]
    return "\n".join(lines)


def coil_deck(start, stop, points):
    return "\n".join([
        "xcoil p n ct coil",
        "vct ct 0 0",
        "idrive n p dc 0 ac 1",
        f".ac lin {points} {start:.4g} {stop:.4g}",
    ])


def oscillation(session, code, cell, sources):
    """Point of one tail code (density still unset), or None when the tank does not oscillate."""
    names = {kind: {port: [f"i(v.xvco.{source})" for source in found] for port, found in sides.items()}
             for kind, sides in sources.items()}
    probes = ["v(outp)", "v(outn)", "i(vtank)"]
    probes += [name for sides in names.values() for found in sides.values() for name in found]
    vectors = session.run(f"technique_tran_{code:02d}", oscillator_deck(session.vdd, code, cell), probes).vectors

    time = vectors["time"]
    voltage = vectors["v(outp)"] - vectors["v(outn)"]
    if 0.5 * np.ptp(voltage) < LEAST_AMPLITUDE:
        return None
    period = 1 / measure_tone(time, voltage, time[0]).frequency

    # a code whose amplitude still moves is ringing down from the kick or still starting
    early = time < 0.5 * (time[0] + time[-1])
    first = harmonics(time[early], voltage[early], period, 1)[1]
    last = harmonics(time[~early], voltage[~early], period, 1)[1]
    drift = abs(last) / abs(first) - 1
    if abs(drift) > SETTLED:
        print(f"* code {code}: amplitude moves {drift * 100:+.1f} % over the window, left out", flush=True)
        return None

    def differential(kind):
        port_p, port_n = names[kind]
        return 0.5 * (sum(vectors[name] for name in names[kind][port_p])
                      - sum(vectors[name] for name in names[kind][port_n]))

    gate = differential("gate")
    pair = gate + differential("drain")
    try:
        timed = mean_input_resistance(time, voltage, gate, period, weighting="time")
    except ValueError:
        timed = math.nan
    return Point(code=code, current=-float(np.mean(vectors["i(vtank)"])), frequency=1 / period,
                 amplitude=in_phase(time, voltage, gate, period, 1)[0],
                 resistance=mean_input_resistance(time, voltage, gate, period),
                 load=-parallel_resistance(time, voltage, pair, period), density=math.nan,
                 timed=timed, drift=drift)


def tail_density(session, code, offset=OFFSET):
    """Tail current noise at the offset (A^2/Hz), from .noise with the pair balanced at vdd."""
    vectors = session.run(f"technique_noise_{code}", tail_noise_deck(session.vdd, code),
                          ["noise1.onoise_spectrum"]).vectors
    frequency, spectrum = vectors["time"], vectors["noise1.onoise_spectrum"]
    if not frequency[0] <= offset <= frequency[-1]:
        raise ValueError("the noise sweep does not reach the offset")
    return float(np.interp(math.log(offset), np.log(frequency), spectrum)) ** 2


def coil_inductance(session, frequency):
    """Parallel-equivalent inductance of the coil across its ends at the frequency."""
    probes = ("real(v(p)-v(n))", "imag(v(p)-v(n))")
    vectors = session.run("technique_coil", coil_deck(6e9, 10e9, 81), probes).vectors
    sweep = vectors["time"]
    if not sweep[0] <= frequency <= sweep[-1]:
        raise ValueError(f"{frequency / 1e9:.3f} GHz is outside the coil's ac sweep")
    impedance = complex(np.interp(frequency, sweep, vectors[probes[0]]), np.interp(frequency, sweep, vectors[probes[1]]))
    admittance = 1 / impedance
    if admittance.imag >= 0:
        raise ValueError("the coil is not inductive at the tank frequency")
    return -1 / (2 * math.pi * frequency * admittance.imag)


def tail_budget(session, codes=CODES):
    """Budget rows of every oscillating code and the inductance used, at the session's corner."""
    cell, sources = probed_cell(netlist_text(session.netlist))
    found = [point for point in side_by_side(lambda code: oscillation(session, code, cell, sources), codes) if point]
    if len(found) < 3:
        raise ValueError(f"only {len(found)} of {len(codes)} tail codes oscillate")
    densities = side_by_side(lambda point: tail_density(session, point.code), found)
    for point, density in zip(found, densities):
        point.density = density

    inductance = coil_inductance(session, float(np.median([point.frequency for point in found])))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise ValueError("SIGNOFF_TEMP is not set: run this through signoff")
    return budget(found, inductance, temperature), inductance, len(codes)


def chosen_row(rows, vdd):
    """Budget row with the least estimated phase noise at 1 MHz within the oscillator's power."""
    return choose(rows, OSCILLATOR_POWER / vdd)


def choose_tail_code(session):
    return chosen_row(tail_budget(session)[0], session.vdd).code


# ---------------------------------------------------------------------------
# Amplitude trim: the tail code that the logic calibrates to
# ---------------------------------------------------------------------------
# The cold start's first trim runs at the middle band, as patiq_ctrl starts it
START_BAND = 8


def amp_levels(session):
    """vamp of every amp code, from the bandgap and bias block."""
    vdd = session.vdd
    lines = [f"vdd vdd 0 {vdd:g}", "xbandgap vbg vdd vdd 0 bandgap"]
    for code in range(16):
        lines += bias_line(f"a{code}", operating.DEFAULT_ICP_CODE, code, vdd)
        lines.append(f"xa{code}_lcp a{code}_icp a{code}_icp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1")
    lines.append(".op")
    names = [f"v(a{code}_vamp)" for code in range(16)]
    result = session.run("trim_vamp", "\n".join(lines), commands=[f"print {name}" for name in names])
    levels = []
    for name in names:
        match = re.search(rf"(?mi)^{re.escape(name)}\s*=\s*(\S+)", result.log)
        if not match:
            raise SimulationError(f"the bias run printed no {name}")
        levels.append(float(match[1]))
    return levels


def peak_transfer(session):
    """Peak detector output against the tank's differential amplitude, driven through 100 ohm a side."""
    vdd = session.vdd
    amplitudes = (0.0, 0.1, 0.25, 0.4, 0.55, 0.7, 0.85)
    lines = [f"vdd vdd 0 {vdd:g}"]
    for k, amplitude in enumerate(amplitudes):
        lines += [f"vp{k} sp{k} 0 sin({vdd:g} {amplitude} 8e9)", f"vn{k} sn{k} 0 sin({vdd:g} {-amplitude} 8e9)",
                  f"rp{k} sp{k} p{k} 100", f"rn{k} sn{k} n{k} 100", f"xpk{k} p{k} n{k} vpk{k} vdd 0 peak_det"]
    lines += [".options method=trap", ".tran 2.5p 20n 0 2.5p"]
    vectors = session.run("model_peak", "\n".join(lines), [f"v(vpk{k})" for k in range(len(amplitudes))]).vectors
    late = vectors["time"] >= 15e-9
    levels = [float(np.mean(vectors[f"v(vpk{k})"][late])) for k in range(len(amplitudes))]
    if not np.all(np.diff(levels) > 0):
        raise SimulationError("the peak detector's output does not rise with amplitude")
    return 2 * np.array(amplitudes), np.array(levels)


def amplitude_targets(vamp, amplitudes, levels):
    """Tank amplitude at which the detector reaches each code's vamp: 0 where it is above vamp at rest,
    extended by the last slope above the largest amplitude run."""
    amplitudes, levels = np.asarray(amplitudes, float), np.asarray(levels, float)
    slope = (amplitudes[-1] - amplitudes[-2]) / (levels[-1] - levels[-2])
    targets = []
    for level in vamp:
        if level > levels[-1]:
            targets.append(float(amplitudes[-1] + slope * (level - levels[-1])))
        else:
            targets.append(float(np.interp(level, levels, amplitudes)))
    return targets


def trim_targets(session):
    """Tank amplitude at which amp_hi rises, for every amp code."""
    amplitudes, levels = peak_transfer(session)
    return amplitude_targets(amp_levels(session), amplitudes, levels)


def swing(session, band, tail):
    """Differential amplitude of one band and tail code at vmid; 0 where the tank does not start."""
    stop = TONE_SETTLE + TONE_MEASURE
    name = f"trim_b{band:02d}_t{tail:02d}"
    vectors = session.run(name, tank_body(session.vdd, band, VMID, tail, stop), ("v(outp)-v(outn)",)).vectors
    late = vectors["time"] >= TONE_SETTLE
    if np.count_nonzero(late) < 3 or vectors["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: the run ends before {stop:g} s")
    amplitude = 0.5 * float(np.ptp(vectors["v(outp)-v(outn)"][late]))
    return amplitude if amplitude >= LEAST_AMPLITUDE else 0.0


def trimmed_tail(session, band, target):
    """Tail code that the amplitude trim leaves at one band, a tone at vmid for each of its steps.

    The swing stands in for the comparator's decision: amp_hi is high where the swing lies above
    target, the amplitude at which the detector's output reaches vamp."""
    return operating.trim_code(lambda tail: swing(session, band, tail), target)


def trimmed_tails(session, target, bands=range(16)):
    """{band: tail code that the trim leaves there}, bands side by side."""
    bands = list(bands)
    return dict(zip(bands, side_by_side(lambda band: trimmed_tail(session, band, target), bands)))


def calibrated_point(session, frequency, target):
    """Band, vctrl, Kvco and tail code in lock at frequency, as the cold start leaves them.

    The first trim runs at the start band and the search at vmid with its code; the second
    trim runs at the band found, and the loop keeps that code whatever band it then holds."""
    first = trimmed_tail(session, START_BAND, target)
    band = nearest_band(lambda code: tone(session, code, VMID, first).frequency, frequency)
    tail = trimmed_tail(session, band, target)
    point = operating_point(session, frequency, tail)
    point.update({"tail": tail, "first_tail": first, "search_band": band})
    return point


# ---------------------------------------------------------------------------
# Bias block and pump
# ---------------------------------------------------------------------------
BIAS_PORTS = ("vbg icp[2] icp[1] icp[0] amp[3] amp[2] amp[1] amp[0] ibias_cp ibias_vco ibias_cml vmid vlo vhi "
              "vamp vdd vss")

def bias_line(tag, icp, amp, vdd):
    """A bias block with its own code sources; its VCO and CML outputs loaded by diodes."""
    nodes = {"vbg": "vbg", "ibias_cp": f"{tag}_icp", "ibias_vco": f"{tag}_ivco", "ibias_cml": f"{tag}_icml",
             "vmid": f"{tag}_vmid", "vlo": f"{tag}_vlo", "vhi": f"{tag}_vhi", "vamp": f"{tag}_vamp",
             "vdd": "vdd", "vss": "0"}
    words = []
    for port in BIAS_PORTS.split():
        if port in nodes:
            words.append(nodes[port])
        else:
            words.append(f"{tag}_{port[:3]}{port[4]}")
    return [
        *code_sources(f"{tag}_icp", icp, 3, vdd), *code_sources(f"{tag}_amp", amp, 4, vdd),
        f"x{tag}_bias " + " ".join(words) + " bias",
        f"x{tag}_lvco {tag}_ivco {tag}_ivco 0 0 sg13_lv_nmos w=8u l=0.5u ng=4",
        f"x{tag}_lcml {tag}_icml {tag}_icml 0 0 sg13_lv_nmos w=1u l=1u ng=1",
    ]


def pump_nodes(tag):
    nodes = {name: f"{tag}_{name}" for name in ("up", "upb", "dn", "dnb", "en", "vctrl")}
    nodes.update({"preset": f"{tag}_pre", "vmid": f"{tag}_vmid", "ibias": f"{tag}_icp", "vdd": "vdd", "vss": "0"})
    return nodes


def pump_and_bias(session, vctrl):
    """Icp (mean of up and dn) per trim code at vctrl, leakage with en low, vmid, vlo and vhi."""
    vdd = session.vdd
    text = netlist_text(session.netlist)
    lines = [f"vdd vdd 0 {vdd:g}", "xbandgap vbg vdd vdd 0 bandgap"]
    for code in range(8):
        for side in ("up", "dn"):
            tag = f"p{code}{side}"
            lines += bias_line(tag, code, AMP_CODE, vdd)
            drive = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}[side]
            lines += [f"v{tag}_{name} {tag}_{name} 0 {level:g}" for name, level in zip(("up", "upb", "dn", "dnb"), drive)]
            lines += [f"v{tag}_en {tag}_en 0 {vdd:g}", f"v{tag}_pre {tag}_pre 0 0"]
            lines.append(instance(text, "cp", f"x{tag}_cp", pump_nodes(tag)))
            lines.append(f"v{tag}_hold {tag}_vctrl 0 {vctrl:.4f}")

    # leakage: en low in each switch state
    for state, drive in enumerate(((0, vdd, 0, vdd), (vdd, 0, 0, vdd), (0, vdd, vdd, 0), (vdd, 0, vdd, 0))):
        tag = f"leak{state}"
        lines += bias_line(tag, operating.DEFAULT_ICP_CODE, AMP_CODE, vdd)
        lines += [f"v{tag}_{name} {tag}_{name} 0 {level:g}" for name, level in zip(("up", "upb", "dn", "dnb"), drive)]
        lines += [f"v{tag}_en {tag}_en 0 0", f"v{tag}_pre {tag}_pre 0 0"]
        lines.append(instance(text, "cp", f"x{tag}_cp", pump_nodes(tag)))
        lines.append(f"v{tag}_hold {tag}_vctrl 0 {vctrl:.4f}")
    lines.append(".op")

    prints = [f"i(vp{code}{side}_hold)" for code in range(8) for side in ("up", "dn")]
    prints += [f"i(vleak{state}_hold)" for state in range(4)]
    prints += ["v(p4up_vmid)", "v(p4up_vlo)", "v(p4up_vhi)"]
    result = session.run("model_pump", "\n".join(lines), commands=[f"print {name}" for name in prints])
    values = {}
    for name in prints:
        match = re.search(rf"(?mi)^{re.escape(name)}\s*=\s*(\S+)", result.log)
        if not match:
            raise SimulationError(f"the pump run printed no {name}")
        values[name] = float(match[1])

    # ngspice counts a source's current from its + node through it: up reads positive, dn negative
    icp = {}
    for code in range(8):
        up, dn = values[f"i(vp{code}up_hold)"], -values[f"i(vp{code}dn_hold)"]
        if not (up > 0 and dn > 0):
            raise SimulationError(f"trim code {code}: up {up:g} A, dn {dn:g} A")
        icp[code] = 0.5 * (up + dn)
    return {
        "icp": icp,
        "leak": max(abs(values[f"i(vleak{state}_hold)"]) for state in range(4)),
        "vmid": values["v(p4up_vmid)"], "vlo": values["v(p4up_vlo)"], "vhi": values["v(p4up_vhi)"],
    }


# ---------------------------------------------------------------------------
# PFD and pump gain: charge per reference cycle against phase error
# ---------------------------------------------------------------------------
SWEEP_EDGE = 30e-12
SWEEP_SOURCE_OHMS = 100
SWEEP_STEP = 10e-12          # gains within 0.05 % of a 5 ps step at three levels (typical)
SWEEP_ENABLE = 1e-9          # pump_en rises here
SWEEP_FIRST_EDGE = 4e-9
# In-phase cycles after the enable, before the first counted one. Their net charge walks
# vctrl away from the level (2.7 mV at 0.35 V after 30 cycles, 1.8 mV after 10), so fewer
# leave the counted cycles nearer the level that the gain is quoted at.
SWEEP_WARM_CYCLES = 10


def clock_source(name, node, vdd, edges):
    """A PWL clock through SWEEP_SOURCE_OHMS with SWEEP_EDGE ramps, high for half a period from each edge."""
    half = 0.5 / REFERENCE_HZ
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - SWEEP_EDGE / 2:.5e} 0", f"{edge + SWEEP_EDGE / 2:.5e} {vdd:g}",
                   f"{edge + half - SWEEP_EDGE / 2:.5e} {vdd:g}", f"{edge + half + SWEEP_EDGE / 2:.5e} 0"]
    return [f"v{name} {name}src 0 pwl({' '.join(points)})", f"r{name} {name}src {node} {SWEEP_SOURCE_OHMS}"]


def sweep_plan():
    """fb edge times, the phase error of each cycle, and the counted cycles."""
    errors = [0.0] * SWEEP_WARM_CYCLES
    counted = []
    for error in pumpgain.SEQUENCE:
        counted.append(len(errors))
        errors += [error, 0.0]
    period = 1 / REFERENCE_HZ
    fb = SWEEP_FIRST_EDGE + period * np.arange(len(errors))
    return fb, np.array(errors), np.array(counted)


def sweep_body(text, vdd, code, band, tail, vctrl):
    """Bias, PFD, pump and vctrl's load in the core, with ref placed against fb cycle by cycle."""
    fb, errors, _ = sweep_plan()
    codes = {f"icp[{bit}]": f"icp{bit}" for bit in range(3)}
    codes.update({f"amp[{bit}]": f"amp{bit}" for bit in range(4)})
    vco = {f"band[{bit}]": f"band{bit}" for bit in range(4)}
    vco.update({f"tail[{bit}]": f"tail{bit}" for bit in range(5)})
    sources = [f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0:g}"
               for name, value, width in (("icp", code, 3), ("amp", AMP_CODE, 4), ("band", band, 4), ("tail", tail, 5))
               for bit in range(width)]
    stop = fb[-1] + 0.75 / REFERENCE_HZ
    lines = [
        "* supplies and codes",
        f"vdd vdd 0 {vdd:g}",
        "voff off 0 0",
        *sources,
        f"vpump pump_src 0 pwl(0 0 {SWEEP_ENABLE:.3e} 0 {SWEEP_ENABLE + 50e-12:.3e} {vdd:g})",
        "rpump pump_src en 1k",
        "",
        "* bias",
        instance(text, "bandgap", "xbandgap", {"vbg": "vbg", "en": "vdd", "vdd": "vdd", "vss": "0"}),
        instance(text, "bias", "xbias", {**codes, "vbg": "vbg", "ibias_cp": "ibias_cp", "ibias_vco": "ibias_vco",
                                         "ibias_cml": "ibias_cml", "vmid": "vmid", "vlo": "vlo", "vhi": "vhi",
                                         "vamp": "vamp", "vdd": "vdd", "vss": "0"}),
        "xcml_load ibias_cml ibias_cml 0 0 sg13_lv_nmos w=1u l=1u ng=1",
        "",
        "* ref placed against fb; ref = fb - error",
        *clock_source("ref", "ref", vdd, fb - errors),
        *clock_source("fb", "fb", vdd, fb),
        "",
        "* detector and pump; the meter reads the pump's output current",
        instance(text, "pfd", "xpfd", {"ref": "ref", "fb": "fb", "en": "en", "up": "up", "upb": "upb", "dn": "dn",
                                       "dnb": "dnb", "vdd": "vdd", "vss": "0"}),
        instance(text, "cp", "xcp", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "en",
                                     "preset": "off", "vmid": "vmid", "vctrl": "cpout", "ibias": "ibias_cp",
                                     "vdd": "vdd", "vss": "0"}),
        *wide_detector(text),
        "vmeter cpout vctrl 0",
        "",
        "* vctrl's load in the core: filter, varactor node with the oscillator off, window comparators held, wire",
        instance(text, "lf", "xlf", {"vctrl": "vctrl", "vss": "0"}),
        instance(text, "vco", "xvco", {**vco, "outp": "tankp", "outn": "tankn", "vctrl": "vctrl", "en": "off",
                                       "settle": "off", "ibias": "ibias_vco", "vdd": "vdd", "vss": "0"}),
                                       "xcoil tankp tankn vdd coil",
        instance(text, "wcomp", "xclo", {"inp": "vlo", "inm": "vctrl", "clk": "off", "out": "lo", "vdd": "vdd",
                                        "vss": "0"}),
        instance(text, "wcomp", "xchi", {"inp": "vctrl", "inm": "vhi", "clk": "off", "out": "hi", "vdd": "vdd",
                                        "vss": "0"}),
                                        "xw_vctrl vctrl 0 cparasitic C=10f",
        "xw_ref ref 0 cparasitic C=5f",
        "xw_fb fb 0 cparasitic C=5f",
        "",
        f".ic v(vctrl)={vctrl:.5f}",
        ".options method=trap",
        f".tran {SWEEP_STEP:.3g} {stop:.6e} 0 {SWEEP_STEP:.3g}",
    ]
    return "\n".join(lines)


def sweep(session, code, band, tail, vctrl, name):
    """(gain in A, in-phase charge in C, vctrl drift over the counted cycles in V) at one vctrl."""
    fb, errors, counted = sweep_plan()
    body = sweep_body(netlist_text(session.netlist), session.vdd, code, band, tail, vctrl)
    stop = fb[-1] + 0.75 / REFERENCE_HZ
    result = session.transient(name, body, stop, probes=("i(vmeter)", "v(vctrl)"))
    time, data = result.vectors["time"], result.vectors
    period = 1 / REFERENCE_HZ
    charges = pumpgain.cycle_charges(time, data["i(vmeter)"], fb[counted] - period / 4, period)
    slope, intercept = pumpgain.gain(errors[counted], charges)
    drift = np.interp(fb[counted[-1]], time, data["v(vctrl)"]) - np.interp(fb[counted[0]], time, data["v(vctrl)"])
    return slope, intercept, float(drift)


def pump_gain(session, code, band, tail, levels):
    """Effective Icp at each vctrl level: [(vctrl, gain, in-phase charge, drift)]."""
    jobs = [(float(level), f"gain_c{code}_{index}") for index, level in enumerate(levels)]
    found = side_by_side(lambda job: sweep(session, code, band, tail, *job), jobs)
    for (level, _), (slope, _, _) in zip(jobs, found):
        if not 50e-6 < slope < 1e-3:
            raise SimulationError(f"the pump's gain at {level:.3f} V reads {slope * 1e6:.1f} uA")
    return [(level, *values) for (level, _), values in zip(jobs, found)]


# ---------------------------------------------------------------------------
# vctrl's load besides the filter and the varactor node
# ---------------------------------------------------------------------------
BRANCH_LOW = 3e4             # the comparators' branch reads as its C here
BRANCH_HIGH = 3e6            # and as its R here, near the crossover
SHUNT_AT = 3e5


def vctrl_load(session, code, vctrl, vlo, vhi):
    """(R, C) of the two window comparators' inputs as a series branch, and (C, G) of the pump's output with the wire.

    Both parts are driven alone at vctrl with their own AC source. The comparators' clock is held
    low, as between decisions."""
    vdd = session.vdd
    text = netlist_text(session.netlist)
    codes = {f"icp[{bit}]": f"icp{bit}" for bit in range(3)}
    codes.update({f"amp[{bit}]": f"amp{bit}" for bit in range(4)})
    sources = [f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0:g}"
               for name, value, width in (("icp", code, 3), ("amp", AMP_CODE, 4)) for bit in range(width)]
    body = "\n".join([
        f"vdd vdd 0 {vdd:g}",
        "voff off 0 0",
        f"von on 0 {vdd:g}",
        *sources,
        instance(text, "bandgap", "xbandgap", {"vbg": "vbg", "en": "vdd", "vdd": "vdd", "vss": "0"}),
        instance(text, "bias", "xbias", {**codes, "vbg": "vbg", "ibias_cp": "ibias_cp",
                                         "ibias_vco": "ibias_vco", "ibias_cml": "ibias_cml",
                                         "vmid": "vmid", "vlo": "vlo_bias", "vhi": "vhi_bias",
                                                    "vamp": "vamp", "vdd": "vdd", "vss": "0"}),
        "xvco_load ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=0.5u ng=4",
        "xcml_load ibias_cml ibias_cml 0 0 sg13_lv_nmos w=1u l=1u ng=1",
        "",
        "* window comparators on their own vctrl",
        f"vlo vlo 0 {vlo:.4f}",
        f"vhi vhi 0 {vhi:.4f}",
        instance(text, "wcomp", "xclo", {"inp": "vlo", "inm": "vc", "clk": "off", "out": "lo",
                                        "vdd": "vdd", "vss": "0"}),
        instance(text, "wcomp", "xchi", {"inp": "vc", "inm": "vhi", "clk": "off", "out": "hi",
                                        "vdd": "vdd", "vss": "0"}),
        f"vdrive_c vc 0 dc {vctrl:.4f} ac 1",
        "",
        "* pump with en high and both switches off, and the wire",
        instance(text, "cp", "xcp", {"up": "off", "upb": "on", "dn": "off", "dnb": "on", "en": "on",
                                     "preset": "off", "vmid": "vmid", "vctrl": "vp",
                                     "ibias": "ibias_cp", "vdd": "vdd", "vss": "0"}),
        "xw_vctrl vp 0 cparasitic C=10f",
        f"vdrive_p vp 0 dc {vctrl:.4f} ac 1",
        f".ac dec 1 {BRANCH_LOW:g} {BRANCH_HIGH:g}",
    ])
    probes = ("real(-i(vdrive_c))", "imag(-i(vdrive_c))", "real(-i(vdrive_p))", "imag(-i(vdrive_p))")
    vectors = session.run(f"gain_load_c{code}", body, probes).vectors
    frequency = vectors["time"]
    if not (np.isclose(frequency[0], BRANCH_LOW) and np.isclose(frequency[-1], BRANCH_HIGH)):
        raise SimulationError("the load run did not reach both of its frequencies")
    branch = [complex(vectors[probes[0]][k], vectors[probes[1]][k]) for k in range(frequency.size)]
    pump = [complex(vectors[probes[2]][k], vectors[probes[3]][k]) for k in range(frequency.size)]
    middle = int(np.argmin(np.abs(frequency - SHUNT_AT)))
    return branch_fit(frequency[0], branch[0], frequency[-1], branch[-1]), \
        (pump[middle].imag / (2 * np.pi * frequency[middle]), pump[middle].real)


def branch_fit(low, low_admittance, high, high_admittance):
    """Series R and C of a branch: C where its reactance dominates, R where its resistance does."""
    c = -1 / (2 * np.pi * low * (1 / low_admittance).imag)
    r = (1 / high_admittance).real
    if not (np.isfinite(r) and np.isfinite(c) and r > 0 and c > 0):
        raise SimulationError(f"the comparators' branch reads R {r:g}, C {c:g}")
    return float(r), float(c)


# ---------------------------------------------------------------------------
# Filter, varactor node and PFD
# ---------------------------------------------------------------------------
def filter_values(session):
    """R, C1 and C2 of the lf cell from its admittance at 1 kHz and 100 MHz."""
    body = "\n".join(["vdrive vctrl 0 dc 0.575 ac 1", "xfilter vctrl 0 lf",
                      ".ac dec 1 1e3 1e8"])
    probes = ("real(-i(vdrive))", "imag(-i(vdrive))")
    vectors = session.run("model_filter", body, probes).vectors
    frequency = vectors["time"]
    low = complex(vectors[probes[0]][0], vectors[probes[1]][0])
    high = complex(vectors[probes[0]][-1], vectors[probes[1]][-1])
    total = low.imag / (2 * math.pi * frequency[0])
    c2 = high.imag / (2 * math.pi * frequency[-1])
    r = 1 / high.real

    # the C1 branch still carries 1/(w C1) at 100 MHz: correct R and C2 for it once
    c1 = total - c2
    branch = complex(r, -1 / (2 * math.pi * frequency[-1] * c1))
    c2 = (high - 1 / branch).imag / (2 * math.pi * frequency[-1])
    r = (1 / (high - 2j * math.pi * frequency[-1] * c2)).real
    c1 = total - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise SimulationError(f"the filter reads R {r:g}, C1 {c1:g}, C2 {c2:g}")
    return r, c1, c2


def reference_lines(body):
    """The block of the tone deck that makes the oscillator's reference current."""
    lines = body.splitlines()
    heads = [index for index, line in enumerate(lines) if line.startswith("* reference currents")]
    if len(heads) != 1:
        raise SimulationError("the tuning deck holds no single block of reference currents")
    block = []
    for line in lines[heads[0] + 1:]:
        if not line.strip():
            break
        block.append(line)
    return block


def varactor_node(session, band, tail, vctrl):
    """Capacitance and pole of the VCO's vctrl port, from its admittance at 1 MHz and 1 GHz.

    The port is read at the oscillator's operating point with the tank on its coil; a
    series R and C give Re(1/Y) = R and Im(1/Y) = -1/(w C)."""
    vdd = session.vdd
    nodes = {"outp": "tp", "outn": "tn", "vctrl": "vctrl", "en": "en", "settle": "0", "ibias": "ibias",
             "vdd": "vdd", "vss": "0"}
    nodes.update({f"band[{bit}]": f"band{bit}" for bit in range(4)})
    nodes.update({f"tail[{bit}]": f"tail{bit}" for bit in range(5)})
    references = reference_lines(tank_body(vdd, band, vctrl, tail, 1e-9))
    body = "\n".join([
        f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}",
        *code_sources("band", band, 4, vdd), *code_sources("tail", tail, 5, vdd), *references,
        "xcoil tp tn vdd coil",
        instance(netlist_text(session.netlist), "vco", "xvco", nodes),
        f"vdrive vctrl 0 dc {vctrl:.4f} ac 1",
        ".ac dec 1 1e6 1e9",
    ])
    probes = ("real(-i(vdrive))", "imag(-i(vdrive))")
    vectors = session.run(f"model_varactor_b{band:02d}", body, probes).vectors
    frequency = vectors["time"]
    impedance = [1 / complex(vectors[probes[0]][k], vectors[probes[1]][k]) for k in (0, -1)]
    capacitance = -1 / (2 * math.pi * frequency[0] * impedance[0].imag)
    resistance = max(impedance[1].real, 1e-3)
    if not capacitance > 0:
        raise SimulationError(f"the vctrl port reads {capacitance:g} F")
    return capacitance, 1 / (2 * math.pi * resistance * capacitance)


def pfd_reset(session, vmid):
    """Width of the up and dn pulses with ref and fb in phase: the PFD's reset, with the pump as its load."""
    vdd = session.vdd
    text = netlist_text(session.netlist)
    period = 1 / REFERENCE_HZ
    pulse = f"pulse(0 {vdd:g} 1n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})"
    detector = {"ref": "ref", "fb": "fb", "en": "vdd", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                "vdd": "vdd", "vss": "0"}
    pump = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "vdd", "preset": "0", "vmid": "vmid",
            "vctrl": "vctrl", "ibias": "ibias", "vdd": "vdd", "vss": "0"}
    body = "\n".join([
        f"vdd vdd 0 {vdd:g}", f"vmid vmid 0 {vmid:.4f}",
        "xrbias vdd ibias 0 rppd w=1e-6 l=115.8e-6",
        f"vref refsrc 0 {pulse}", "rref refsrc ref 200",
        f"vfb fbsrc 0 {pulse}", "rfb fbsrc fb 1k",
        instance(text, "pfd", "xpfd", detector),
        instance(text, "cp", "xcp", pump),
        *wide_detector(text),
        f"vhold vctrl 0 {vmid:.4f}",
        ".options method=trap",
        f".tran 2p {1e-9 + 6 * period:.4e} 0 2p",
    ])
    vectors = session.run("model_pfd", body, ("v(up)", "v(dn)")).vectors
    time = vectors["time"]
    widths = []
    for name in ("v(up)", "v(dn)"):
        rising = crossings(time, vectors[name], vdd / 2, True)
        falling = crossings(time, vectors[name], vdd / 2, False)
        late = rising[rising > 1e-9 + 3 * period]
        for start in late:
            after = falling[falling > start]
            if after.size:
                widths.append(after[0] - start)
    if len(widths) < 4:
        raise SimulationError(f"the PFD gave {len(widths)} pulses in phase, not four or more")
    return float(np.mean(widths))


# ---------------------------------------------------------------------------
# Oscillator phase noise
# ---------------------------------------------------------------------------
PN_OFFSET = 1e6
OFFSETS = np.logspace(4, 8, 21)
GROUPS = ("pair", "tail", "tank", "varactor", "loads")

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


def _top_nets(body, topo):
    """Cell node -> deck net, through the deck's xvco line."""
    found = [line.split() for line in body.splitlines() if line.startswith("xvco ")]
    if len(found) != 1 or len(found[0]) != len(topo.ports) + 2:
        raise ValueError("the tank deck's xvco line does not match the cell's ports")
    nets = dict(zip(topo.ports, found[0][1:-1]))
    return lambda node: nets.get(node, f"xvco.{node}")


def group_of(device, topo):
    """Group of a noise generator named as ngspice prints it (n.xvco.xm1.nsg13_lv_nmos)."""
    path = device.split(".")[1:-1]
    if not path:
        raise ValueError(f"no instance in the noise name {device}")
    if path[0] == "xvco":
        return topo.groups.get(path[1], "tail") if len(path) > 1 else "tail"
    if path[0] in BIAS_INSTANCES:
        return "tail"
    return "loads"


def read_ascii_raw(path):
    """{name: real vector} of an ASCII raw file of one plot."""
    text = Path(path).read_text(errors="replace")
    counts = {key: re.search(rf"^No\. {key}:\s*(\d+)", text, re.M) for key in ("Variables", "Points")}
    if not all(counts.values()) or "Values:" not in text or "\nVariables:" not in text:
        raise SimulationError(f"{path} is not an ASCII raw file")
    variables, points = (int(counts[key][1]) for key in ("Variables", "Points"))
    head, values = text.split("Values:", 1)
    listed = head.split("\nVariables:", 1)[1].strip("\n").splitlines()
    if len(listed) != variables:
        raise SimulationError(f"{path} lists {len(listed)} variables, not {variables}")
    names = [line.split("\t")[2] if line.count("\t") >= 2 else line.split()[1] for line in listed]
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise SimulationError(f"{path} holds a value that is not a number") from None
    if numbers.size != points * (variables + 1):
        raise SimulationError(f"{path} holds {numbers.size} numbers, not {points * (variables + 1)}")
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
        raise SimulationError("the noise plot holds no device contributions")
    return found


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


def coil_admittance(session, frequency):
    """Admittance across the coil's ends at the frequency (centre tap at ground)."""
    probes = ("real(v(p)-v(n))", "imag(v(p)-v(n))")
    vectors = session.run("vco_pn_coil", coil_deck(0.75 * frequency, 1.25 * frequency, 161), probes).vectors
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
        low = device_densities(read_ascii_raw(session.folder / f"{name}_low.raw"))
        white = device_densities(read_ascii_raw(session.folder / f"{name}_white.raw"))
        control = None
        if topo.control not in topo.ports:
            control = read_ascii_raw(session.folder / f"{name}_control.raw")["onoise_spectrum"] ** 2
        signs = {key: result[f"{key}_transfer"] for key in ("tail", "pair_p", "pair_n")}
        return low, white, control, signs

    return side_by_side(one, range(len(outp)))


def noise_sources(points, topo):
    devices = sorted(points[0][0])
    if any(sorted(point[0]) != devices or sorted(point[1]) != devices for point in points):
        raise SimulationError("the noise runs list different devices")
    pair_sign = {topo.pair[0][0]: "pair_p", topo.pair[1][0]: "pair_n"}
    sources = []
    for device in devices:
        group = group_of(device, topo)
        low = np.array([point[0][device] for point in points])
        white = np.array([point[1][device][0] for point in points])
        owner = device.split(".")[2] if device.split(".")[1] == "xvco" else ""
        if group == "pair":
            sign = np.array([point[3][pair_sign[owner]] for point in points])
        elif group == "tail":
            sign = np.array([point[3]["tail"] for point in points])
        else:
            sign = None
        sources.append(phasenoise.Source(name=device, group=group, white=white, low=low, sign=sign))
    return sources


def phase_noise(session, band, vctrl, tail, kvco=None, temperature=None):
    """Estimated single-sideband phase noise of the oscillator at (band, vctrl, tail).

    Returns offsets_hz, total_dbc_hz and by_source (dBc/Hz at each offset), carrier_hz,
    flicker_corner_hz and the ISF and its run, from the kicked transient and .noise."""
    if temperature is None:
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise ValueError("SIGNOFF_TEMP is not set: run this through signoff")
    topo = topology(netlist_text(session.netlist))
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
    sources = noise_sources(points, topo)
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


def at_offset(values, offset=PN_OFFSET):
    return float(np.interp(math.log(offset), np.log(OFFSETS), np.asarray(values, float)))


# ---------------------------------------------------------------------------
# Logic in Icarus through cocotb
# ---------------------------------------------------------------------------
RTL = ROOT / "rtl" / "patiq_ctrl.sv"
LOGIC_BENCH = ROOT / "bench" / "logic"
LOGIC_TOP = "patiq_tb"


def _runner(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[RTL, LOGIC_BENCH / f"{LOGIC_TOP}.sv"], hdl_toplevel=LOGIC_TOP, build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    return runner


def simulate_logic(folder, module, fits, extra=None, testcase=None):
    """One cocotb module on the logic's testbench; a failed or missing testcase raises."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = {
        "PYTHONPATH": os.pathsep.join([str(ROOT / "model"), str(LOGIC_BENCH), os.environ.get("PYTHONPATH", "")]),
        "PATIQ_FITS": os.pathsep.join(str(Path(f).resolve()) for f in fits),
        "PATIQ_FOLDER": str(folder),
        **(extra or {}),
    }
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    try:
        runner = _runner(folder)
        runner.test(test_module=module, hdl_toplevel=LOGIC_TOP, test_dir=LOGIC_BENCH, build_dir=folder / "sim",
                    extra_env=env, results_xml=str(results), testcase=testcase,
                    log_file=folder / f"{module}.log")
    except Exception as error:   # noqa: BLE001
        raise SimulationError(f"{module}: {error}") from error
    if not results.exists():
        raise SimulationError(f"{module}: no results in {results}")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    broken = [c.get("name") for c in cases if c.find("failure") is not None or c.find("error") is not None]
    if broken:
        raise SimulationError(f"{module}: the simulation stopped in {', '.join(broken)}")


def cold_start(fit, folder):
    """Cold start of the RTL around the plant at this fit: times to the lock flag (lock_s)
    and to settled phase (settled_s, within 10 ps and staying), from the release of rst_n.
    lock_s is None when lock did not rise within 100 us, settled_s when the phase error
    did not stay within 10 ps to the end of the run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"fit_{fit.corner}.json"
    fit.save(path)
    result = folder / f"coldstart_{fit.corner}.json"
    result.unlink(missing_ok=True)
    simulate_logic(folder, "coldstart", [path], {"PATIQ_RESULT": str(result)})
    if not result.exists():
        raise SimulationError(f"cold start at {fit.corner} wrote no result")
    return json.loads(result.read_text())
