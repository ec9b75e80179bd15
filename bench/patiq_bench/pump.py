# ---------------------------------------------------------------------------
# pump.py: reference spur from the vctrl ripple in lock
# ---------------------------------------------------------------------------
"""Bench `pump`. PFD, pump and filter on transistors, ref from a source with real edges
and fb from a TSPC stage, at the loop's static offset from the pump's own balance.
Kvco comes from the tank deck at the lock vctrl in the same bench run."""

import math

import numpy as np

from patiq import operating, spur
from patiq.waveform import MeasurementError, crossings

from . import spice
from .blocks import (AMP_CODE, DIVIDE, REFERENCE_HZ, calibrated_point, core_codes, instance, internal_nodes,
                     netlist_text, tone, topology, trim_targets, wide_detector)

EDGE = 30e-12
SOURCE_OHMS = 100
STEP = 5e-12
CYCLES = 32
LATE = 8
HARMONICS = 5
KVCO_STEP = 0.02
PROBES = (-45e-12, -5e-12)
BALANCED = 0.5e-15
FREE_RUN = 12e-9


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck_body(text, vdd, band, icp, vctrl, ref_delay, stop, topo):
    """Bias, drivers, PFD, pump, filter and the oscillator's varactor load, held off."""
    period = 1 / REFERENCE_HZ
    vss = {"vdd": "vdd", "vss": "vss"}
    codes = {f"{name}[{bit}]": f"{name}[{bit}]" for name, width in (("band", 4), ("tail", 5), ("icp", 3), ("amp", 4))
             for bit in range(width)}
    if ref_delay is None:
        reference = "vref refsrc 0 0"
    else:
        reference = (f"vref refsrc 0 pulse(0 {vdd:g} {ref_delay:.6e} {EDGE:.3g} {EDGE:.3g} "
                     f"{period / 2 - EDGE:.6e} {period:.6e})")
    lines = [
        "* supplies and codes",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"von on 0 {vdd:g}",
        "voff off 0 0",
        *core_codes(vdd, band, 0, icp),
        "",
        "* bias",
        instance(text, "bandgap", "xbandgap", {"vbg": "vbg", "en": "vdd", **vss}),
        instance(text, "bias", "xbias", {**codes, "vbg": "vbg", "ibias_cp": "ibias_cp", "ibias_vco": "ibias_vco",
                                         "ibias_cml": "ibias_cml", "vmid": "vmid", "vlo": "vlo", "vhi": "vhi",
                                         "vamp": "vamp", **vss}),
        "xcml_load ibias_cml ibias_cml vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1",
        "",
        "* reference through its source impedance; fb from a TSPC stage at twice the rate",
        reference,
        f"rref refsrc ref {SOURCE_OHMS}",
        f"vclk clksrc 0 pulse(0 {vdd:g} 0 {EDGE:.3g} {EDGE:.3g} {period / 4 - EDGE:.6e} {period / 2:.6e})",
        f"rclk clksrc clk {SOURCE_OHMS}",
        instance(text, "tspc_div2", "xfbdiv", {"clk": "clk", "q": "fb", "qb": "fbb", **vss}),
        "",
        "* detector, pump and filter; the meter reads the pump's output current",
        instance(text, "pfd", "xpfd", {"ref": "ref", "fb": "fb", "en": "on", "up": "up", "upb": "upb", "dn": "dn",
                                      "dnb": "dnb", **vss}),
        instance(text, "cp", "xcp", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "on",
                                    "preset": "off", "vmid": "vmid", "vctrl": "cpout", "ibias": "ibias_cp", **vss}),
        *wide_detector(text, vss="vss"),
        "vmeter cpout vctrl 0",
        instance(text, "lf", "xlf", {"vctrl": "vctrl", **vss}),
        "",
        "* oscillator off, as the varactor load on vctrl",
        instance(text, "vco", "xvco", {**codes, "outp": "tankp", "outn": "tankn", "vctrl": "vctrl", "en": "off",
                                      "settle": "off", "ibias": "ibias_vco", **vss}),
        "xcoil tankp tankn vdd coil",
        "",
        "* wire loads as in the core",
        "xw_vctrl vctrl vss cparasitic C=10f",
        "xw_fb fb vss cparasitic C=5f",
        "xw_ref ref vss cparasitic C=5f",
        "",
        ".ic " + " ".join([f"v(vctrl)={vctrl:.5f}", *(f"v(xlf.{node})={vctrl:.5f}" for node in internal_nodes(text, "lf")),
                           *([f"v(xvco.{topo.control})={vctrl:.5f}"] if topo.control not in topo.ports else [])]),
        ".options method=trap",
        f".tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
    ]
    return "\n".join(lines)


def varactor_probe(topo):
    return "v(vctrl)" if topo.control in topo.ports else f"v(xvco.{topo.control})"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def feedback_edge(session, text, band, icp, vctrl, topo):
    """A rising fb crossing at the PFD's input, from a run with ref held low."""
    vdd = session.vdd
    data = session.run("pump_free", deck_body(text, vdd, band, icp, vctrl, None, FREE_RUN, topo), ("v(fb)",)).vectors
    edges = crossings(data["time"], data["v(fb)"], vdd / 2)
    edges = edges[edges > 2 / REFERENCE_HZ]
    if edges.size == 0:
        raise spice.SimulationError("the TSPC stage gave fb no rising edge")
    return float(edges[0] % (1 / REFERENCE_HZ))


def locked_run(session, text, band, icp, vctrl, topo, edge, offset, name):
    """One run with fb lagging ref by offset: measured offset, net charge a cycle, ripple tones."""
    vdd = session.vdd
    period = 1 / REFERENCE_HZ
    delay = (edge - offset - EDGE / 2) % period
    stop = CYCLES * period + delay
    probes = tuple(dict.fromkeys(("v(ref)", "v(fb)", "i(vmeter)", varactor_probe(topo), "v(vctrl)")))
    data = session.run(name, deck_body(text, vdd, band, icp, vctrl, delay, stop, topo), probes).vectors
    time = data["time"]
    late = time[-1] - LATE * period
    ref_edges = crossings(time, data["v(ref)"], vdd / 2)
    fb_edges = crossings(time, data["v(fb)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > late]
    if ref_edges.size < LATE - 1 or fb_edges.size == 0:
        raise MeasurementError(f"{name}: too few ref or fb edges in the late cycles")
    nearest = fb_edges[np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)]
    earlier = fb_edges[np.clip(np.searchsorted(fb_edges, ref_edges) - 1, 0, fb_edges.size - 1)]
    pairs = np.where(np.abs(nearest - ref_edges) < np.abs(earlier - ref_edges), nearest, earlier) - ref_edges
    return {
        "offset": float(np.mean(pairs)),
        "charge": spur.charge_per_cycle(time, data["i(vmeter)"], period, LATE),
        "tones": spur.ripple_tones(time, data[varactor_probe(topo)], period, LATE, HARMONICS),
        "tones_vctrl": spur.ripple_tones(time, data["v(vctrl)"], period, LATE, HARMONICS),
        "drift": float(np.polyfit(time[time > late], data["v(vctrl)"][time > late], 1)[0] * period),
    }


def measure(session):
    text = netlist_text(session.netlist)
    topo = topology(text)
    point = calibrated_point(session, DIVIDE * REFERENCE_HZ, trim_targets(session)[AMP_CODE])
    tail, band, vctrl = point["tail"], point["band"], point["vctrl"]
    icp = operating.icp_code(tail)

    # Kvco across the lock vctrl, from the tank deck
    below, above = vctrl - KVCO_STEP, vctrl + KVCO_STEP
    kvco = (tone(session, band, above, tail).frequency - tone(session, band, below, tail).frequency) / (above - below)

    edge = feedback_edge(session, text, band, icp, vctrl, topo)
    probes = spice.side_by_side(lambda item: locked_run(session, text, band, icp, vctrl, topo, edge, item[1],
                                                  f"pump_probe_{item[0]}"), enumerate(PROBES))
    balance = spur.balance_offset([run["offset"] for run in probes], [run["charge"] for run in probes])
    skew = np.mean([probe - run["offset"] for probe, run in zip(PROBES, probes)])
    locked = locked_run(session, text, band, icp, vctrl, topo, edge, balance + skew, "pump_lock")

    # one secant step through the nearest probe where the pump's charge is not yet flat
    if abs(locked["charge"]) > BALANCED:
        nearest = min(probes, key=lambda run: abs(run["offset"] - locked["offset"]))
        balance = spur.balance_offset([nearest["offset"], locked["offset"]], [nearest["charge"], locked["charge"]])
        locked = locked_run(session, text, band, icp, vctrl, topo, edge, balance + skew, "pump_lock_refined")
    return {"tail": tail, "band": band, "icp": icp, "vctrl": vctrl, "kvco": kvco, "balance": balance, "probes": probes,
            "locked": locked, "internal": topo.control not in topo.ports}


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------
def main():
    session = spice.Session.from_environment()
    found = measure(session)
    locked, kvco = found["locked"], found["kvco"]
    harmonic, worst = spur.worst_spur(kvco, locked["tones"], REFERENCE_HZ)
    node = "varactor node" if found["internal"] else "vctrl (the cell has no local RC)"
    print(f"* estimate (schematic): ripple at the {node} over {LATE} late reference cycles, "
          f"fb {locked['offset'] * 1e12:.1f} ps behind ref")
    print(f"{'k':>2} {'f_MHz':>6} {'ripple_uV':>9} {'vctrl_uV':>9} {'8GHz_dBc':>9} {'4GHz_dBc':>9}")
    levels = spur.sideband_dbc(kvco, locked["tones"], REFERENCE_HZ * np.arange(1, HARMONICS + 1))
    for index, (tone_v, vctrl_v, level) in enumerate(zip(locked["tones"], locked["tones_vctrl"], levels)):
        print(f"{index + 1:2d} {REFERENCE_HZ * (index + 1) / 1e6:6.0f} {tone_v * 1e6:9.2f} {vctrl_v * 1e6:9.2f} "
              f"{level:9.1f} {level - 20 * math.log10(2):9.1f}")
    for probe, run in zip(PROBES, found["probes"]):
        print(f"* probe {probe * 1e12:+.0f} ps: fb {run['offset'] * 1e12:+.2f} ps behind ref, "
              f"{run['charge'] * 1e15:+.3f} fC a cycle")

    figures = {
        "spur_dbc": worst,
        "spur_4ghz_dbc": worst - 20 * math.log10(2),
        "spur_harmonic": harmonic,
        "static_offset_ps": found["balance"] * 1e12,
        "run_offset_ps": locked["offset"] * 1e12,
        "lock_charge_fc": locked["charge"] * 1e15,
        "vctrl_drift_uv": locked["drift"] * 1e6,
        "ripple_ref_uv": locked["tones"][0] * 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "vctrl_lock_v": found["vctrl"],
        "band": found["band"],
        "tail_code": found["tail"],
        "icp_code": found["icp"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.command("pump", main)
