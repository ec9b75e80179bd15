# ---------------------------------------------------------------------------
# tank.py: oscillator deck shared by the tuning and technique benches
# ---------------------------------------------------------------------------
WINDOW = (0.35, 0.80)
VMID_BELOW_VDD = 0.625
MAX_STEP = 2.2e-12


def code_sources(name, code, bits, vdd):
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"{name} code {code} is outside 0..{2 ** bits - 1}")
    return [f"v{name}{bit} {name}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(bits)]


def tank_body(vdd, band, vctrl, tail, stop):
    """The VCO on its coil, loaded by the divider's inputs and the peak detector."""
    bands = " ".join(f"band{bit}" for bit in (3, 2, 1, 0))
    tails = " ".join(f"tail{bit}" for bit in (4, 3, 2, 1, 0))
    lines = [
        "* supplies and codes",
        f"vtank vddt 0 {vdd}",
        f"vsupply vdd 0 {vdd}",
        f"vvctrl vctrl 0 {vctrl:.4f}",
        f"ven en 0 {vdd}",
        *code_sources("band", band, 4, vdd),
        *code_sources("tail", tail, 5, vdd),
        "",
        "* reference currents, V/R from vdd as the bias block makes them",
        "xribias vdd ibias 0 rppd w=1e-6 l=27e-6 b=0",
        "xrdiv vdd ibias_div 0 rppd w=1e-6 l=15e-6 b=0",
        "",
        "* tank",
        "xcoil outp outn vddt coil",
        f"xvco outp outn vctrl {bands} {tails} en ibias vddt 0 vco",
        "",
        "* next stages",
        "xpeak outp outn vpk vdd 0 peak_det",
        "xdiv outp outn i ib q qb ibias_div vdd 0 cml_div2",
        "xload_i i 0 cparasitic C=8f",
        "xload_ib ib 0 cparasitic C=8f",
        "xload_q q 0 cparasitic C=8f",
        "xload_qb qb 0 cparasitic C=8f",
        "",
        f".ic v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}",
        ".options method=trap",
        f".tran {MAX_STEP:.3g} {stop:.4g} 0 {MAX_STEP:.3g}",
    ]
    return "\n".join(lines)
