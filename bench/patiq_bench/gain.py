# ---------------------------------------------------------------------------
# gain.py: loop bandwidth at the lock point on the pump's gain
# ---------------------------------------------------------------------------
"""Bench `gain`. The PFD and pump's effective gain by a charge sweep at the nominal lock
point, and the model's bandwidth and margin there with vctrl's whole load."""

from patiq import operating
from patiq.loopgain import Loop

from .blocks import (DIVIDE, REFERENCE_HZ, choose_tail_code, filter_values, operating_point, pump_and_bias,
                     pump_gain, varactor_node, vctrl_load)
from .spice import Session, command


def stage(text):
    print(f"* gain: {text}", flush=True)


def main():
    session = Session.from_environment()

    stage("amplitude budget (tail code)")
    tail = choose_tail_code(session)
    stage("band and vctrl at 32 x 250 MHz")
    point = operating_point(session, DIVIDE * REFERENCE_HZ, tail)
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
    print(f"pump_current_ua = {measured['icp'][code] * 1e6:.2f}")
    print(f"gain_ua = {gain * 1e6:.2f}")
    print(f"gain_ratio = {gain / measured['icp'][code]:.4f}")
    print(f"in_phase_charge_fc = {charge * 1e15:.3f}")
    print(f"branch_r_kohm = {branch_r / 1e3:.2f}")
    print(f"branch_c_pf = {branch_c * 1e12:.4f}")
    print(f"shunt_c_ff = {shunt_c * 1e15:.2f}")
    print(f"bw_lock_mhz = {loop.bandwidth() / 1e6:.3f}")
    print(f"pm_lock_deg = {loop.phase_margin():.2f}")


if __name__ == "__main__":
    command("gain", main)
