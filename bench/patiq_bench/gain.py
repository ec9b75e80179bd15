# ---------------------------------------------------------------------------
# gain.py: PFD and pump gain by a charge sweep
# ---------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from patiq import pumpgain

from .spice import SimulationError

# ---- run plan ----
REFERENCE_HZ = 250e6
DIVIDE = 32
EDGE = 30e-12
SOURCE_OHMS = 100
STEP = 5e-12
ENABLE = 1e-9                # pump_en rises here
FIRST_EDGE = 4e-9
WARM_CYCLES = 30             # in phase after the enable, before the first counted cycle
AMP_CODE = 8
WORKERS = 2


def ports(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise SimulationError(f"the netlist holds no .subckt {cell}")


def instance(name, cell, netlist, nodes):
    names = ports(netlist, cell)
    missing = [port for port in names if port not in nodes]
    if missing:
        raise SimulationError(f"{cell} has ports {', '.join(missing)} that this bench does not drive")
    return f"{name} " + " ".join(nodes[port] for port in names) + f" {cell}"


def clock_source(name, node, vdd, edges):
    """A PWL clock through SOURCE_OHMS with EDGE-long ramps, high for half a period at each edge."""
    half = 0.5 / REFERENCE_HZ
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - EDGE / 2:.5e} 0", f"{edge + EDGE / 2:.5e} {vdd:g}",
                   f"{edge + half - EDGE / 2:.5e} {vdd:g}", f"{edge + half + EDGE / 2:.5e} 0"]
    return [f"v{name} {name}src 0 pwl({' '.join(points)})", f"r{name} {name}src {node} {SOURCE_OHMS}"]


def sweep_plan():
    """fb edge times, the phase error of each cycle, and the counted cycles."""
    errors = [0.0] * WARM_CYCLES
    counted = []
    for error in pumpgain.SEQUENCE:
        counted.append(len(errors))
        errors += [error, 0.0]
    period = 1 / REFERENCE_HZ
    fb = FIRST_EDGE + period * np.arange(len(errors))
    return fb, np.array(errors), np.array(counted)


def sweep_body(netlist, vdd, code, band, tail, vctrl):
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
        f"vpump pump_src 0 pwl(0 0 {ENABLE:.3e} 0 {ENABLE + 50e-12:.3e} {vdd:g})",
        "rpump pump_src en 1k",
        "",
        "* bias",
        instance("xbandgap", "bandgap", netlist, {"vbg": "vbg", "en": "vdd", "vdd": "vdd", "vss": "0"}),
        instance("xbias", "bias", netlist, {**codes, "vbg": "vbg", "ibias_cp": "ibias_cp", "ibias_vco": "ibias_vco",
                                              "ibias_cml": "ibias_cml", "vmid": "vmid", "vlo": "vlo", "vhi": "vhi",
                                              "vamp": "vamp", "vdd": "vdd", "vss": "0"}),
        "xcml_load ibias_cml ibias_cml 0 0 sg13_lv_nmos w=1u l=1u ng=1",
        "",
        "* ref placed against fb; ref = fb - error",
        *clock_source("ref", "ref", vdd, fb - errors),
        *clock_source("fb", "fb", vdd, fb),
        "",
        "* detector and pump; the meter reads the pump's output current",
        instance("xpfd", "pfd", netlist, {"ref": "ref", "fb": "fb", "en": "en", "up": "up", "upb": "upb", "dn": "dn",
                                          "dnb": "dnb", "vdd": "vdd", "vss": "0"}),
        instance("xcp", "cp", netlist, {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "en",
                                        "preset": "off", "vmid": "vmid", "vctrl": "cpout", "ibias": "ibias_cp",
                                        "vdd": "vdd", "vss": "0"}),
        "vmeter cpout vctrl 0",
        "",
        "* vctrl's load in the core: filter, varactor node with the oscillator off, window comparators held, wire",
        instance("xlf", "lf", netlist, {"vctrl": "vctrl", "vss": "0"}),
        instance("xvco", "vco", netlist, {**vco, "outp": "tankp", "outn": "tankn", "vctrl": "vctrl", "en": "off",
                                          "settle": "off", "ibias": "ibias_vco", "vdd": "vdd", "vss": "0"}),
        "xcoil tankp tankn vdd coil",
        instance("xclo", "comp", netlist, {"inp": "vlo", "inm": "vctrl", "clk": "off", "out": "lo", "vdd": "vdd",
                                           "vss": "0"}),
        instance("xchi", "comp", netlist, {"inp": "vctrl", "inm": "vhi", "clk": "off", "out": "hi", "vdd": "vdd",
                                           "vss": "0"}),
        "xw_vctrl vctrl 0 cparasitic C=10f",
        "xw_ref ref 0 cparasitic C=5f",
        "xw_fb fb 0 cparasitic C=5f",
        "",
        f".ic v(vctrl)={vctrl:.5f}",
        ".options method=trap",
        f".tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
    ]
    return "\n".join(lines)


def sweep(session, code, band, tail, vctrl, name):
    """(gain in A, in-phase charge in C, vctrl drift over the counted cycles in V) at one vctrl."""
    fb, errors, counted = sweep_plan()
    body = sweep_body(session.netlist, session.vdd, code, band, tail, vctrl)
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
    with ThreadPoolExecutor(WORKERS) as pool:
        found = list(pool.map(lambda job: sweep(session, code, band, tail, *job), jobs))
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
    """(R, C) of the two window comparators' input branch, and (C, G) of the pump's output with the wire.

    Both parts are driven alone at vctrl with their own AC source. The comparators' clock is held
    low, as between decisions."""
    vdd = session.vdd
    codes = {f"icp[{bit}]": f"icp{bit}" for bit in range(3)}
    codes.update({f"amp[{bit}]": f"amp{bit}" for bit in range(4)})
    sources = [f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0:g}"
               for name, value, width in (("icp", code, 3), ("amp", AMP_CODE, 4)) for bit in range(width)]
    body = "\n".join([
        f"vdd vdd 0 {vdd:g}",
        "voff off 0 0",
        f"von on 0 {vdd:g}",
        *sources,
        instance("xbandgap", "bandgap", session.netlist, {"vbg": "vbg", "en": "vdd", "vdd": "vdd", "vss": "0"}),
        instance("xbias", "bias", session.netlist, {**codes, "vbg": "vbg", "ibias_cp": "ibias_cp",
                                                    "ibias_vco": "ibias_vco", "ibias_cml": "ibias_cml",
                                                    "vmid": "vmid", "vlo": "vlo_bias", "vhi": "vhi_bias",
                                                    "vamp": "vamp", "vdd": "vdd", "vss": "0"}),
        "xvco_load ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=0.5u ng=4",
        "xcml_load ibias_cml ibias_cml 0 0 sg13_lv_nmos w=1u l=1u ng=1",
        "",
        "* window comparators on their own vctrl",
        f"vlo vlo 0 {vlo:.4f}",
        f"vhi vhi 0 {vhi:.4f}",
        instance("xclo", "comp", session.netlist, {"inp": "vlo", "inm": "vc", "clk": "off", "out": "lo",
                                                   "vdd": "vdd", "vss": "0"}),
        instance("xchi", "comp", session.netlist, {"inp": "vc", "inm": "vhi", "clk": "off", "out": "hi",
                                                   "vdd": "vdd", "vss": "0"}),
        f"vdrive_c vc 0 dc {vctrl:.4f} ac 1",
        "",
        "* pump with en high and both switches off, and the wire",
        instance("xcp", "cp", session.netlist, {"up": "off", "upb": "on", "dn": "off", "dnb": "on", "en": "on",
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


def stage(text):
    print(f"* gain: {text}", flush=True)


def main():
    from patiq import operating
    from patiq.loopgain import Loop

    from . import technique, tuning
    from .model import filter_values, pump_and_bias, varactor_node
    from .spice import Session

    session = Session.from_environment()
    stage("amplitude budget (tail code)")
    tail = technique.choose_tail_code(session)
    stage("band and vctrl at 32 x 250 MHz")
    point = tuning.operating_point(session, DIVIDE * REFERENCE_HZ, tail)
    band, vctrl, kvco = point["band"], point["vctrl"], point["kvco"]
    stage("pump gain, filter, varactor node and vctrl's load at the lock point")
    code = operating.icp_code(tail)
    measured = pump_and_bias(session, vctrl)
    (_, gain, charge, _), = pump_gain(session, code, band, tail, [vctrl])
    (branch_r, branch_c), (shunt_c, _) = vctrl_load(session, code, vctrl, measured["vlo"], measured["vhi"])
    r, c1, c2 = filter_values(session)
    port_c, pole = varactor_node(session, band, tail, vctrl)
    loop = Loop(gain, kvco, r, c1, c2 + shunt_c, DIVIDE, pole, port_c, branch_r, branch_c)

    print(f"tail_code = {tail}")
    print(f"band_code = {band}")
    print(f"icp_code = {code}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {measured['icp'][code] * 1e6:.2f}")
    print(f"gain_ua = {gain * 1e6:.2f}")
    print(f"gain_ratio = {gain / measured['icp'][code]:.4f}")
    print(f"in_phase_charge_fc = {charge * 1e15:.3f}")
    print(f"branch_r_kohm = {branch_r / 1e3:.2f}")
    print(f"branch_c_pf = {branch_c * 1e12:.4f}")
    print(f"shunt_c_ff = {shunt_c * 1e15:.2f}")
    print(f"bw_lock_mhz = {loop.bandwidth() / 1e6:.3f}")
    print(f"pm_lock_deg = {loop.phase_margin():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
