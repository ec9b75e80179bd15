# ---------------------------------------------------------------------------
# technique.py: tail-code sweep for the amplitude budget
# ---------------------------------------------------------------------------
"""Bench `technique`. Runs the tail codes at mid band, reads the pair's current through
probes in a copy of the cell, and picks the amplitude with the budget of patiq.technique."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from patiq.technique import (OFFSET, Point, budget, choose, decibels, harmonics, in_phase, mean_input_resistance,
                             parallel_resistance)
from patiq.tuning import LEAST_AMPLITUDE, measure_tone

from . import spice
from .tank import VMID_BELOW_VDD, code_sources, tank_body

# ---------------------------------------------------------------------------
# Probed copy of the oscillator cell
# ---------------------------------------------------------------------------
def _statements(text):
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.rstrip())
    return statements


def probed_cell(text, cell="vco", name="vco_probed"):
    """The cell renamed, with a 0 V source in the gate and the drain of each cross-coupled device.

    Kit MOSFETs report no terminal currents in transient, so the pair's own current is read
    through these sources. The devices and every other element are left as they are.
    Returns the subcircuit text and the sources on each tank port, as {"gate"|"drain": {port: [...]}}."""
    statements = _statements(text)
    heads = [index for index, line in enumerate(statements)
             if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(heads) != 1:
        raise ValueError(f"the netlist holds {len(heads)} definitions of {cell}, not one")
    start = heads[0]
    ends = [index for index in range(start + 1, len(statements)) if statements[index].lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{cell} has no .ends")

    header = statements[start].split()
    ports = [token.lower() for token in header[2:] if "=" not in token]
    if len(ports) < 2:
        raise ValueError(f"{cell} has fewer than two ports")
    tank = ports[:2]
    sources = {"gate": {port: [] for port in tank}, "drain": {port: [] for port in tank}}

    body = [" ".join([header[0], name] + header[2:])]
    for line in statements[start + 1:ends[0]]:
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
    body.append(statements[ends[0]])

    if not all(sources["gate"].values()):
        raise ValueError(f"{cell} has no cross-coupled pair on {tank[0]} and {tank[1]}")
    return "\n".join(body), sources


# ---------------------------------------------------------------------------
# Runs at the corner
# ---------------------------------------------------------------------------
BAND = 8
CODES = tuple(range(3, 32, 2))
WORKERS = 2

# Finer than the tuning bench (100 steps a cycle), because the in-phase gate current is
# a small part of a mostly capacitive current and is read up to the ninth harmonic.
STEP = 1.25e-12
SETTLE = 4e-9
MEASURE = 4e-9
SETTLED = 0.01


def _oscillator_deck(vdd, code, cell, name="vco_probed"):
    """The tuning bench's deck (coil, divider and peak detector), with the probed cell and a finer step."""
    body = tank_body(vdd, BAND, vdd - VMID_BELOW_VDD, code, SETTLE + MEASURE)
    lines = body.splitlines()

    def only(start, end=""):
        found = [index for index, line in enumerate(lines) if line.startswith(start) and line.endswith(end)]
        if len(found) != 1:
            raise ValueError(f"the tuning bench holds {len(found)} lines '{start}...{end}', not one")
        return found[0]

    lines[only("xvco ", " vco")] = lines[only("xvco ", " vco")][:-len("vco")] + name
    lines[only(".tran ")] = f".tran {STEP:.3g} {SETTLE + MEASURE:.4g} {SETTLE:.4g} {STEP:.3g}"

    # With the gate and drain sources in place, the operating point under the bench's .ic
    # does not converge at the fast corner, so the tank is started by a 20 ps current kick
    # of 200 fC (about 0.35 V across the tank) instead.
    lines[only(".ic ")] = "ikick outp outn pwl(0 0 10p 10m 30p 10m 40p 0)"
    return "\n".join([cell] + lines)


def _noise_deck(vdd, code):
    """The VCO with both tank ports at vdd through a sense source, read as 1 V/A."""
    bands = " ".join(f"band{bit}" for bit in (3, 2, 1, 0))
    tails = " ".join(f"tail{bit}" for bit in (4, 3, 2, 1, 0))
    lines = [
        f"vsupply vdd 0 {vdd}",
        f"vvctrl vctrl 0 dc {vdd - VMID_BELOW_VDD:.4f} ac 1",
        f"ven en 0 {vdd}",
        *code_sources("band", BAND, 4, vdd),
        *code_sources("tail", code, 5, vdd),
        _bias_line(vdd),
        "vsense vdd top 0",
        "hsense sense 0 vsense 1",
        f"xvco top top vctrl {bands} {tails} en ibias vdd 0 vco",
        ".noise v(sense) vvctrl dec 10 1e5 1e7",
    ]
    return "\n".join(lines)


def _bias_line(vdd):
    body = tank_body(vdd, BAND, vdd - VMID_BELOW_VDD, 0, SETTLE + MEASURE)
    found = [line for line in body.splitlines() if line.startswith("xribias ")]
    if len(found) != 1:
        raise ValueError("the tuning bench no longer holds one xribias line")
    return found[0]


def _coil_deck():
    return "\n".join([
        "xcoil p n ct coil",
        "vct ct 0 0",
        "idrive n p dc 0 ac 1",
        ".ac lin 81 6e9 10e9",
    ])


def oscillation(session, code, cell, sources):
    """Point of one tail code (density still unset), or None when the tank does not oscillate."""
    names = {kind: {port: [f"i(v.xvco.{source})" for source in found] for port, found in sides.items()}
             for kind, sides in sources.items()}
    probes = ["v(outp)", "v(outn)", "i(vtank)"]
    probes += [name for sides in names.values() for found in sides.values() for name in found]
    vectors = session.run(f"technique_tran_{code:02d}", _oscillator_deck(session.vdd, code, cell), probes).vectors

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
    vectors = session.run(f"technique_noise_{code}", _noise_deck(session.vdd, code),
                          ["noise1.onoise_spectrum"]).vectors
    frequency, spectrum = vectors["time"], vectors["noise1.onoise_spectrum"]
    if not frequency[0] <= offset <= frequency[-1]:
        raise ValueError("the noise sweep does not reach the offset")
    return float(np.interp(math.log(offset), np.log(frequency), spectrum)) ** 2


def coil_inductance(session, frequency):
    """Parallel-equivalent inductance of the coil across its ends at the frequency."""
    probes = ("real(v(p)-v(n))", "imag(v(p)-v(n))")
    vectors = session.run("technique_coil", _coil_deck(), probes).vectors
    sweep = vectors["time"]
    if not sweep[0] <= frequency <= sweep[-1]:
        raise ValueError(f"{frequency / 1e9:.3f} GHz is outside the coil's ac sweep")
    impedance = complex(np.interp(frequency, sweep, vectors[probes[0]]), np.interp(frequency, sweep, vectors[probes[1]]))
    admittance = 1 / impedance
    if admittance.imag >= 0:
        raise ValueError("the coil is not inductive at the tank frequency")
    return -1 / (2 * math.pi * frequency * admittance.imag)


def measure(session, codes=CODES):
    """Budget rows of every oscillating code and the inductance used, at the session's corner."""
    cell, sources = probed_cell(_netlist_text(session.netlist))
    with ThreadPoolExecutor(WORKERS) as pool:
        found = [point for point in pool.map(lambda code: oscillation(session, code, cell, sources), codes) if point]
        if len(found) < 3:
            raise ValueError(f"only {len(found)} of {len(codes)} tail codes oscillate")
        densities = list(pool.map(lambda point: tail_density(session, point.code), found))
    for point, density in zip(found, densities):
        point.density = density

    inductance = coil_inductance(session, float(np.median([point.frequency for point in found])))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise ValueError("SIGNOFF_TEMP is not set: run this through signoff")
    return budget(found, inductance, temperature), inductance, len(codes)


def choose_tail_code(session):
    """Tail code with the least estimated phase noise at 1 MHz, for the session's corner."""
    return choose(measure(session)[0]).code


def _netlist_text(path, depth=0):
    """The netlist with its .include files read in, so that the cell is found wherever it sits."""
    if depth > 4:
        raise ValueError(f"{path}: includes nest too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include" and len(words) > 1:
            target = Path(words[1].strip().strip("'\""))
            lines.append(_netlist_text(target if target.is_absolute() else Path(path).parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------
def main():
    session = spice.Session.from_environment()
    try:
        rows, inductance, tried = measure(session)
    except (ValueError, spice.SimulationError) as failure:
        print(f"technique: {failure}", file=sys.stderr)
        return 1
    chosen = choose(rows)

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
        "full_scale_code": max(rows, key=lambda row: row.code).code,
        "full_scale_mv": max(rows, key=lambda row: row.code).amplitude * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
