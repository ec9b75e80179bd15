# ---------------------------------------------------------------------------
# tank.py: oscillator deck shared by the tuning and technique benches
# ---------------------------------------------------------------------------
WINDOW = (0.35, 0.80)
VMID = 0.575
MAX_STEP = 2.2e-12


def code_sources(name, code, bits, vdd):
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"{name} code {code} is outside 0..{2 ** bits - 1}")
    return [f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(bits)]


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
