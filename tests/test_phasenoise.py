# ---------------------------------------------------------------------------
# test_phasenoise.py: ISF from kicks and the phase-noise sum
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from patiq import phasenoise
from patiq.waveform import MeasurementError
from patiq_bench import blocks

CASES = Path(__file__).parent / "cases"
FREQUENCY = 8e9
PERIOD = 1 / FREQUENCY
CHARGE = 5e-15
QMAX = 0.5e-12


def kicked_sine(isf, kicks=24, spacing=14, drift=0.0, step=PERIOD / 100):
    """A carrier whose phase jumps by isf(theta)*CHARGE/QMAX at each kick, theta taken at the kick.

    drift adds a slow relative frequency ramp over the run."""
    times = 1e-9 + np.arange(kicks) * (spacing + 1 / kicks + 0.013) * PERIOD
    stop = times[-1] + spacing * PERIOD
    time = np.arange(0, stop, step)
    phase = 2 * math.pi * FREQUENCY * time * (1 + drift * time / stop)
    jumps = []
    for kick in times:
        theta = np.interp(kick, time, phase)
        jumps.append(isf(theta % (2 * math.pi)) * CHARGE / QMAX)
        phase = phase + np.where(time >= kick, jumps[-1], 0.0)
    return time, np.sin(phase), times, np.array(jumps)


# ---------------------------------------------------------------------------
# ISF of a synthetic kick response
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("shape", [np.cos, lambda theta: np.cos(theta) + 0.3 * np.sin(2 * theta) - 0.1])
def test_isf_of_known_kicks(shape):
    time, signal, kicks, jumps = kicked_sine(shape)
    found = phasenoise.kick_response(time, signal, kicks, CHARGE, settle_cycles=2)
    assert found.period == pytest.approx(PERIOD, rel=1e-6)
    gamma = found.sensitivity * QMAX
    assert gamma == pytest.approx(jumps * QMAX / CHARGE, abs=2e-3)
    assert gamma == pytest.approx(shape(found.phases), abs=2e-3)


def test_isf_sign_follows_the_kick():
    # a kick at the rising zero crossing of sin advances the phase, as Gamma = cos says
    time, signal, kicks, _ = kicked_sine(np.cos)
    found = phasenoise.kick_response(time, signal, kicks, CHARGE, settle_cycles=2)
    near = np.abs(np.angle(np.exp(1j * found.phases))) < 0.5
    assert np.all(found.sensitivity[near] > 0)
    flipped = phasenoise.kick_response(time, signal, kicks, -CHARGE, settle_cycles=2)
    assert flipped.sensitivity == pytest.approx(-found.sensitivity)


def test_isf_survives_a_slow_drift():
    time, signal, kicks, jumps = kicked_sine(np.cos, drift=2e-5)
    found = phasenoise.kick_response(time, signal, kicks, CHARGE, settle_cycles=2)
    assert found.sensitivity * QMAX == pytest.approx(jumps * QMAX / CHARGE, abs=5e-3)


def test_fourier_fit_recovers_coefficients():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False) + 0.05
    values = 0.2 + np.cos(phases) - 0.4 * np.sin(3 * phases)
    fit = phasenoise.fourier_fit(phases, values, 4)
    assert fit[:3] == pytest.approx([0.2, 1.0, 0.0], abs=1e-12)
    assert fit[6] == pytest.approx(-0.4, abs=1e-12)
    assert phasenoise.fourier_eval(fit, [0.0]) == pytest.approx([1.2])


@pytest.mark.parametrize("garble", ["nan", "short", "outside", "flat", "charge"])
def test_kick_response_refuses_bad_input(garble):
    time, signal, kicks, _ = kicked_sine(np.cos)
    charge = CHARGE
    if garble == "nan":
        signal[100] = np.nan
    elif garble == "short":
        signal = signal[:-5]
    elif garble == "outside":
        kicks = np.append(kicks, time[-1] + 1e-9)
    elif garble == "flat":
        signal = np.zeros_like(signal)
    else:
        charge = 0.0
    with pytest.raises(MeasurementError):
        phasenoise.kick_response(time, signal, kicks, charge, settle_cycles=2)


def test_kicks_too_close_are_refused():
    time, signal, kicks, _ = kicked_sine(np.cos, spacing=4)
    with pytest.raises(MeasurementError):
        phasenoise.kick_response(time, signal, kicks, CHARGE, settle_cycles=3)


# ---------------------------------------------------------------------------
# Sum over sources
# ---------------------------------------------------------------------------
PHASES = 2 * math.pi * (np.arange(64) + 0.5) / 64
OFFSETS = np.array([1e5, 1e6, 1e7])


def test_white_stationary_source_gives_the_textbook_figure():
    # L = Gamma_rms^2 * S / (2 * qmax^2 * dw^2) with Gamma = cos: Gamma_rms^2 = 1/2
    isf = np.cos(PHASES) / QMAX
    density = 1e-22
    expected = 0.5 * density / (2 * QMAX ** 2 * (2 * math.pi * OFFSETS) ** 2)
    assert phasenoise.stationary_term(isf, density, OFFSETS) == pytest.approx(expected, rel=1e-9)
    source = phasenoise.Source("r", "tank", np.full(PHASES.size, density), np.full((PHASES.size, 3), density))
    white, low = phasenoise.source_terms(isf, source, OFFSETS)
    assert white == pytest.approx(expected, rel=1e-9)
    assert low == pytest.approx(0.0, abs=1e-30)


def test_flicker_upconverts_through_the_mean_of_the_effective_isf():
    # tail-like source: NMF follows the sign of the voltage, ISF has a part in phase with it
    isf = (np.cos(PHASES) + 0.2 * np.sin(PHASES)) / QMAX
    transfer = np.sign(np.sin(PHASES))
    white = np.full(PHASES.size, 1e-24)
    flicker = 1e-22 * (1e6 / OFFSETS)
    low = white[:, None] + np.outer(transfer ** 2, flicker)
    source = phasenoise.Source("tail", "tail", white, low, sign=transfer)
    _, found = phasenoise.source_terms(isf, source, OFFSETS)
    mean = 0.2 * 2 / math.pi / QMAX     # mean of 0.2*|sin| over the cycle
    expected = 0.5 * mean ** 2 * flicker / (2 * math.pi * OFFSETS) ** 2
    assert found == pytest.approx(expected, rel=1e-3)
    # swapping the sign of the transfer leaves the power unchanged; a one-sided NMF against cos cancels
    source.sign = -transfer
    assert phasenoise.source_terms(isf, source, OFFSETS)[1] == pytest.approx(expected, rel=1e-3)
    source.sign = np.ones(PHASES.size)
    assert phasenoise.source_terms(np.cos(PHASES) / QMAX, source, OFFSETS)[1] == pytest.approx(0, abs=1e-40)


def test_unsigned_source_is_bounded_from_above():
    isf = np.cos(PHASES) / QMAX
    white = np.full(PHASES.size, 1e-24)
    low = white[:, None] + np.full((1, OFFSETS.size), 1e-22)
    bound = phasenoise.source_terms(isf, phasenoise.Source("x", "loads", white, low), OFFSETS)[1]
    signed = phasenoise.source_terms(isf, phasenoise.Source("x", "loads", white, low, np.ones(PHASES.size)), OFFSETS)[1]
    assert np.all(bound > 1e3 * signed)


def test_tuning_term_and_corner():
    # 10 nV/rtHz at 400 MHz/V: beta^2/2 at 1 MHz is (400e6 * 1e-8 / 1e6)^2 / 2
    found = phasenoise.tuning_term(400e6, 1e-16, OFFSETS)
    assert found[1] == pytest.approx(0.5 * (400e6 * 1e-8 / 1e6) ** 2, rel=1e-12)
    white = 1e-12 * (1e6 / OFFSETS) ** 2
    low = 1e-12 * (3e5 / 1e6) * (1e6 / OFFSETS) ** 3
    assert phasenoise.flicker_corner(OFFSETS, white, low) == pytest.approx(3e5, rel=1e-9)


def test_source_terms_refuse_bad_input():
    isf = np.cos(PHASES)
    good = np.full(PHASES.size, 1e-24)
    with pytest.raises(MeasurementError):
        phasenoise.source_terms(isf, phasenoise.Source("x", "pair", good[:-1], np.ones((63, 3))), OFFSETS)
    with pytest.raises(MeasurementError):
        phasenoise.source_terms(isf, phasenoise.Source("x", "pair", -good, np.ones((64, 3))), OFFSETS)
    with pytest.raises(MeasurementError):
        phasenoise.stationary_term(isf, float("nan"), OFFSETS)
    with pytest.raises(MeasurementError):
        phasenoise.decibels([1e-12, 0.0])


# ---------------------------------------------------------------------------
# Bench helpers: topology of the cell and ngspice's noise plot
# ---------------------------------------------------------------------------
def test_topology_of_the_oscillator_cell():
    topo = blocks.topology((CASES / "vco_pn_cell.spice").read_text())
    assert [device for device, *_ in topo.pair] == ["xm1", "xm2"]
    assert topo.pair[0][1:] == ("outp", "tail")
    assert topo.control == "vctrl" and topo.control in topo.ports
    assert topo.groups["xmv1"] == "varactor"
    assert topo.groups["xmb0"] == "tank" and topo.groups["xc1"] == "tank"
    assert topo.groups["xmbp0"] == "tank" and topo.groups["xrb0p"] == "tank"
    assert topo.groups["xmt"] == "tail" and topo.groups["xms0"] == "tail"


def test_topology_with_a_local_rc_at_the_varactors():
    topo = blocks.topology((CASES / "vco_pn_cell_rc.spice").read_text())
    assert topo.control == "vvar" and topo.control not in topo.ports
    assert topo.groups["xrv"] == "varactor" and topo.groups["xcv"] == "varactor"


def test_topology_refuses_a_cell_without_a_pair():
    with pytest.raises(ValueError):
        blocks.topology((CASES / "technique_nopair.spice").read_text())


# A two-point ASCII noise plot in ngspice's raw form, typed here; the tests write it to a file.
NOISE_PLOT = """Title: * vco_pn_bias_00
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
	0	frequency	frequency
	1	inoise_spectrum	voltage-density
	2	onoise_n.xvco.xm1.nsg13_lv_nmos	voltage-density
	3	onoise_n.xvco.xm1.nsg13_lv_nmos_flicker	voltage-density
	4	onoise_n.xvco.xm1.nsg13_lv_nmos_body 1/f noise	voltage-density
	5	onoise_r.xvco.xc1.r1	voltage-density
	6	onoise_r.xvco.xc1.r1_thermal	voltage-density
Values:
 0	1.000000e+04
	3.0e-11
	2.0e-11
	1.9e-11
	1.0e-12
	1.0e-13
	1.0e-13

 1	1.000000e+08
	3.0e-11
	1.0e-12
	1.0e-14
	1.0e-15
	1.0e-13
	1.0e-13

"""


def noise_plot(folder):
    path = folder / "noise_plot.raw"
    path.write_text(NOISE_PLOT)
    return path


def test_noise_raw_file_and_device_totals(tmp_path):
    vectors = blocks.read_ascii_raw(noise_plot(tmp_path))
    assert vectors["frequency"] == pytest.approx([1e4, 1e8])
    found = blocks.device_densities(vectors)
    assert sorted(found) == ["n.xvco.xm1.nsg13_lv_nmos", "r.xvco.xc1.r1"]
    assert found["n.xvco.xm1.nsg13_lv_nmos"] == pytest.approx([4e-22, 1e-24])
    topo = blocks.topology((CASES / "vco_pn_cell.spice").read_text())
    assert blocks.group_of("n.xvco.xm1.nsg13_lv_nmos", topo) == "pair"
    assert blocks.group_of("n.xdiv.xm3.nsg13_lv_nmos", topo) == "loads"
    assert blocks.group_of("n.xbias.xm6.nsg13_lv_pmos", topo) == "tail"
    assert blocks.group_of("n.xbandgap.xq1.npnmpa", topo) == "tail"


def test_garbled_raw_file_fails(tmp_path):
    text = NOISE_PLOT
    broken = tmp_path / "broken.raw"
    broken.write_text(text.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(Exception, match="numbers"):
        blocks.read_ascii_raw(broken)
    broken.write_text(text.split("Values:")[0])
    with pytest.raises(Exception, match="raw"):
        blocks.read_ascii_raw(broken)


def test_sources_take_the_sign_of_their_own_path():
    topo = blocks.topology((CASES / "vco_pn_cell.spice").read_text())
    density = np.ones(2)
    devices = ["n.xvco.xm1.nsg13_lv_nmos", "n.xvco.xm2.nsg13_lv_nmos", "n.xvco.xmt.nsg13_lv_nmos",
               "n.xdiv.xm3.nsg13_lv_nmos"]
    points = []
    for phase in range(4):
        signs = {"tail": -1.0 - phase, "pair_p": 2.0 + phase, "pair_n": -3.0 - phase}
        points.append(({name: density for name in devices}, {name: density for name in devices}, None, signs))
    found = {source.name: source for source in blocks.noise_sources(points, topo)}
    assert found[devices[0]].sign == pytest.approx([2, 3, 4, 5])
    assert found[devices[1]].sign == pytest.approx([-3, -4, -5, -6])
    assert found[devices[2]].sign == pytest.approx([-1, -2, -3, -4])
    assert found[devices[3]].sign is None and found[devices[3]].group == "loads"
    points[2][0].pop(devices[3])
    with pytest.raises(Exception, match="different devices"):
        blocks.noise_sources(points, topo)


def test_topology_with_coupled_varactor_gates():
    topo = blocks.topology((CASES / "vco_pn_cell_coupled.spice").read_text())
    assert topo.control == "vvar"
    for name in ("xmv1", "xmv2", "xrbp", "xccn", "xmrep", "xrk", "xriso", "xrf"):
        assert topo.groups[name] == "varactor", name
    assert topo.groups["xcb0p"] == "tank"
    assert topo.groups["xrb0p"] == "tank"
    assert topo.groups["xmt"] == "tail"


class BudgetRow:
    def __init__(self, code, tank, tail):
        self.code, self.tank, self.tail = code, tank, tail


@pytest.mark.parametrize("order", [1, -1])
def test_budget_terms_between_codes_are_log_linear(order):
    from patiq_bench.vco_pn import budget_at
    rows = [BudgetRow(3, 1e-11, 1e-13), BudgetRow(5, 1e-12, 4e-13), BudgetRow(7, 1e-13, 1e-12)][::order]
    assert budget_at(rows, 5) == pytest.approx([1e-12, 4e-13])
    assert budget_at(rows, 4) == pytest.approx([math.sqrt(1e-11 * 1e-12), 2e-13])
    for code in (2, 8):
        with pytest.raises(ValueError):
            budget_at(rows, code)
    with pytest.raises(ValueError):
        budget_at([BudgetRow(3, 1e-11, float("nan")), BudgetRow(5, 1e-12, 4e-13)], 4)
    with pytest.raises(ValueError):
        budget_at([], 4)
