# ---------------------------------------------------------------------------
# test_technique.py: tank amplitude budget and its extractions
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from patiq import technique, waveform
from patiq_bench import blocks

INDUCTANCE = 1e-9
CAPACITANCE = 400e-15


def tone(frequency, cycles=40, steps=97):
    return np.linspace(0, cycles / frequency, cycles * steps + 1)


def point(code, current, amplitude, density=1e-22):
    # C_eff rises with amplitude, so K_am/pm is not zero
    frequency = 7.9e9 * (1 - 0.002 * amplitude ** 2)
    return technique.Point(code=code, current=current, frequency=frequency, amplitude=amplitude,
                           resistance=3000.0, load=400.0, density=density)


# ---------------------------------------------------------------------------
# C_eff and K_am/pm
# ---------------------------------------------------------------------------
def test_capacitance_from_simulated_period():
    frequency = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    time = tone(frequency)
    signal = 0.4 * np.sin(2 * math.pi * frequency * time + 0.2)
    measured = waveform.frequency(time, signal, 0.0)
    assert technique.effective_capacitance(measured, INDUCTANCE) == pytest.approx(CAPACITANCE, rel=1e-4, abs=0)


def test_capacitance_rejects_bad_inductance():
    with pytest.raises(ValueError):
        technique.effective_capacitance(8e9, 0.0)
    with pytest.raises(ValueError):
        technique.effective_capacitance([8e9, float("nan")], INDUCTANCE)


@pytest.mark.parametrize("law", [0.02, -0.02])
def test_kampm_of_a_known_law(law):
    # C = C0*(1 + b*A^2) gives K = Q*2*b*A^2/(1 + b*A^2); the sign follows b
    amplitude = np.array([0.9, 0.3, 0.6, 1.2, 0.45])
    capacitance = CAPACITANCE * (1 + law * amplitude ** 2)
    kampm = technique.am_to_pm(amplitude, capacitance, quality=10)
    expected = 10 * 2 * law * amplitude ** 2 / (1 + law * amplitude ** 2)
    assert kampm == pytest.approx(expected, rel=1e-6)
    assert np.sign(kampm[0]) == np.sign(law)


def test_kampm_follows_a_cubic_law_locally():
    amplitude = np.linspace(0.3, 1.5, 13)
    capacitance = CAPACITANCE * (1 + 0.01 * amplitude ** 3)
    expected = 7 * 3 * 0.01 * amplitude ** 3 / (1 + 0.01 * amplitude ** 3)
    assert technique.am_to_pm(amplitude, capacitance, quality=7) == pytest.approx(expected, rel=0.02, abs=0.003)


def test_kampm_bound_covers_the_null():
    # C = C0*(1 + b*(A - 1)^2) has K = 0 at A = 1; the bound there is K at the wider midpoint
    amplitude = np.array([0.6, 0.8, 1.0, 1.3, 1.6])
    capacitance = CAPACITANCE * (1 + 0.05 * (amplitude - 1) ** 2)

    def law(level):
        return 7 * 0.1 * (level - 1) * level / (1 + 0.05 * (level - 1) ** 2)

    assert technique.am_to_pm(amplitude, capacitance, 7)[2] == pytest.approx(0, abs=1e-9)
    bound = technique.am_to_pm_bound(amplitude[::-1], capacitance[::-1], 7)[::-1]
    assert bound[2] == pytest.approx(law(1.15), rel=1e-6)
    assert bound[0] == pytest.approx(law(0.6), rel=1e-6)
    assert bound[4] == pytest.approx(law(1.6), rel=1e-6)
    assert bound[3] == pytest.approx(law(1.45), rel=1e-6)

    # below the null the worst lies on the lower side, above it on the upper side
    assert bound[1] == pytest.approx(law(0.7), rel=1e-6)
    assert abs(law(0.7)) > abs(law(0.9))


def test_kampm_rejects_short_or_garbled_sweep():
    with pytest.raises(ValueError):
        technique.am_to_pm([0.5, 0.7], [1e-13, 1.1e-13], quality=10)
    with pytest.raises(ValueError):
        technique.am_to_pm([0.5, 0.5, 0.5], [1e-13, 1.1e-13, 1.2e-13], quality=10)
    with pytest.raises(ValueError):
        technique.am_to_pm([0.5, 0.6, 0.7], [1e-13, 1.1e-13], quality=10)
    with pytest.raises(ValueError):
        technique.am_to_pm([0.5, 0.6, "x"], [1e-13, 1.1e-13, 1.2e-13], quality=10)


# ---------------------------------------------------------------------------
# Q_T from the in-phase current
# ---------------------------------------------------------------------------
def pair_current(frequency, resistance, third=0.0, quadrature=True):
    time = tone(frequency)
    phase = 2 * math.pi * frequency * time + 0.7
    voltage = 0.8 * np.cos(phase)
    current = 0.8 / resistance * (np.cos(phase) + third * np.cos(3 * phase))
    if quadrature:
        current += 2e-3 * np.sin(phase) + 5e-4 * np.sin(3 * phase) + 1e-4
    return time, voltage, current


@pytest.mark.parametrize("weighting", ["time", "power"])
def test_mean_resistance_of_sine_current(weighting):
    time, voltage, current = pair_current(8e9, 714.0)
    found = technique.mean_input_resistance(time, voltage, current, 1 / 8e9, weighting=weighting)
    assert found == pytest.approx(714.0, rel=1e-3)


def test_mean_resistance_with_in_phase_third_harmonic():
    # R_IN = R/(1 + h*(4*cos^2 - 3)) averages to R/sqrt((1 - 3h)(1 + h)) over time, and the
    # third harmonic draws no power from the carrier, so the power average is R
    time, voltage, current = pair_current(8e9, 714.0, third=0.1)
    timed = technique.mean_input_resistance(time, voltage, current, 1 / 8e9, weighting="time")
    assert timed == pytest.approx(714.0 / math.sqrt(0.7 * 1.1), rel=1e-3)
    assert technique.mean_input_resistance(time, voltage, current, 1 / 8e9) == pytest.approx(714.0, rel=1e-3)


def test_time_average_refuses_a_pole():
    time, voltage, current = pair_current(8e9, 714.0, third=0.5)
    with pytest.raises(ValueError):
        technique.mean_input_resistance(time, voltage, current, 1 / 8e9, weighting="time")
    assert technique.mean_input_resistance(time, voltage, current, 1 / 8e9) == pytest.approx(714.0, rel=1e-3)


def test_carrier_amplitude_is_absolute():
    time, voltage, current = pair_current(8e9, 714.0)
    amplitude, parts = technique.in_phase(time, voltage, current, 1 / 8e9)
    assert amplitude == pytest.approx(0.8, rel=1e-3)
    assert parts[0] == pytest.approx(0.8 / 714.0, rel=1e-3)
    assert abs(technique.harmonics(time, voltage, 1 / 8e9)[1]) == pytest.approx(0.8, rel=1e-3)


def test_reversed_current_is_no_load():
    time, voltage, current = pair_current(8e9, 714.0)
    with pytest.raises(ValueError):
        technique.mean_input_resistance(time, voltage, -current, 1 / 8e9, weighting="time")
    reversed_load = technique.mean_input_resistance(time, voltage, -current, 1 / 8e9)
    assert reversed_load == pytest.approx(-714.0, rel=1e-3)
    with pytest.raises(ValueError):
        technique.transconductor_q(reversed_load, 8e9, INDUCTANCE)
    assert technique.parallel_resistance(time, voltage, -current, 1 / 8e9) == pytest.approx(-714.0, rel=1e-3)
    with pytest.raises(ValueError):
        technique.mean_input_resistance(time, voltage, current, 1 / 8e9, weighting="median")


def test_harmonics_reject_short_or_garbled_record():
    time, voltage, current = pair_current(8e9, 714.0)
    with pytest.raises(ValueError):
        technique.harmonics(time[:20], voltage[:20], 1 / 8e9)
    with pytest.raises(ValueError):
        technique.mean_input_resistance(time, voltage, current[:-1], 1 / 8e9)
    with pytest.raises(ValueError):
        technique.harmonics(time[::-1], voltage, 1 / 8e9)


def test_qt_and_loaded_q():
    frequency = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    qt = technique.transconductor_q(714.0, frequency, INDUCTANCE)
    assert qt == pytest.approx(2 * math.pi * frequency * 714.0 * CAPACITANCE, rel=1e-9)
    assert qt == pytest.approx(714.0 / (2 * math.pi * frequency * INDUCTANCE), rel=1e-9)
    assert technique.loaded_q(10.0, 40.0) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        technique.transconductor_q(-714.0, frequency, INDUCTANCE)
    with pytest.raises(ValueError):
        technique.loaded_q()


# The rest of the tank at 400 ohm and the default resolution of 3e-4 put the edge at
# |<R_IN>| = 1.333 Mohm, so 2 Mohm (2e-4 of the tank's loss) and 1 Mohm (4e-4) sit either side
@pytest.mark.parametrize("sign", [1, -1])
def test_unresolved_gate_loss_is_no_loss(sign):
    assert technique.gate_resistance(sign * 2.0e6, 400.0) == math.inf
    assert technique.gate_resistance(sign * 1.4e6, 400.0) == math.inf


def test_half_the_resolution_resolves_the_same_loss():
    assert technique.gate_resistance(2.0e6, 400.0, resolution=1.5e-4) == 2.0e6
    with pytest.raises(ValueError):
        technique.gate_resistance(-2.0e6, 400.0, resolution=1.5e-4)


def test_resolved_gate_loss_is_kept():
    assert technique.gate_resistance(1.0e6, 400.0) == 1.0e6
    assert technique.gate_resistance(1.0e6, 400.0, resolution=6e-4) == math.inf
    assert technique.gate_resistance(714.0, 400.0) == 714.0


def test_resolved_gate_supply_is_refused():
    with pytest.raises(ValueError, match="supplies 0.0004 of the tank"):
        technique.gate_resistance(-1.0e6, 400.0)
    with pytest.raises(ValueError):
        technique.gate_resistance(-714.0, 400.0)


@pytest.mark.parametrize("resistance, load", [(float("nan"), 400.0), (0.0, 400.0), ("x", 400.0), (None, 400.0),
                                              (2.0e6, 0.0), (2.0e6, -400.0), (2.0e6, float("nan")),
                                              (2.0e6, math.inf)])
def test_gate_resistance_rejects_garbled_input(resistance, load):
    with pytest.raises(ValueError):
        technique.gate_resistance(resistance, load)


def test_no_gate_loss_leaves_the_tank_q():
    assert technique.transconductor_q(math.inf, 8e9, INDUCTANCE) == math.inf
    assert technique.loaded_q(math.inf, 8.0) == 8.0
    with pytest.raises(ValueError):
        technique.loaded_q(math.inf, math.inf)
    with pytest.raises(ValueError):
        technique.transconductor_q(float("nan"), 8e9, INDUCTANCE)


def gate_sweep(resistance):
    points = [point(4, 3e-3, 0.6), point(8, 5e-3, 0.9), point(12, 7e-3, 1.1)]
    points[1].resistance = resistance
    return technique.budget(points, INDUCTANCE, 27)


@pytest.mark.parametrize("sign", [1, -1])
def test_budget_takes_unresolved_gate_loss_as_none(sign):
    row = gate_sweep(sign * 2.0e6)[1]
    assert row.qt == math.inf
    assert row.quality == row.qtank == pytest.approx(400.0 / (2 * math.pi * row.frequency * INDUCTANCE), rel=1e-12)


def test_budget_keeps_resolved_gate_loss_and_refuses_supply():
    row = gate_sweep(1.0e6)[1]
    omega = 2 * math.pi * row.frequency
    assert row.qt == pytest.approx(1.0e6 / (omega * INDUCTANCE), rel=1e-12)
    assert row.quality == pytest.approx(1 / (omega * INDUCTANCE / 1.0e6 + omega * INDUCTANCE / 400.0), rel=1e-12)
    with pytest.raises(ValueError, match="tail code 8: .* supplies"):
        gate_sweep(-1.0e6)


# ---------------------------------------------------------------------------
# Phase-noise terms and the choice
# ---------------------------------------------------------------------------
def test_tank_noise_known_value():
    ratio = technique.tank_noise(1.0, CAPACITANCE, 8e9, 8.0, temperature=26.85, noise_factor=1.0)
    assert technique.decibels(ratio) == pytest.approx(-114.82, abs=0.02)


def test_tail_noise_known_value():
    ratio = technique.tail_noise(1.0, 8e9, kampm=0.5, quality=8.0, slope=100.0, density=1e-20)
    assert technique.decibels(ratio) == pytest.approx(-115.05, abs=0.02)
    assert technique.tail_noise(1.0, 8e9, -0.5, 8.0, 100.0, 1e-20) == pytest.approx(ratio)


def test_noise_rejects_garbled_input():
    with pytest.raises(ValueError):
        technique.tank_noise(0.0, CAPACITANCE, 8e9, 8.0, 27)
    with pytest.raises(ValueError):
        technique.tail_noise(1.0, 8e9, 0.5, 8.0, 100.0, -1e-20)
    with pytest.raises(ValueError):
        technique.tail_noise(1.0, 8e9, float("nan"), 8.0, 100.0, 1e-20)


def rows(first, second):
    common = dict(current=4e-3, frequency=7.9e9, amplitude=0.8, capacitance=CAPACITANCE, kampm=0.1, bound=0.1,
                  qt=50.0, qtank=9.0, quality=7.6)
    return [technique.Row(code=3, tank=first[0], tail=first[1], **common),
            technique.Row(code=9, tank=second[0], tail=second[1], **common)]


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_least_total_either_order(order):
    assert technique.choose(rows((2e-12, 1e-12), (1e-12, 1e-13))[::order]).code == 9
    assert technique.choose(rows((1e-12, 1e-13), (2e-12, 1e-12))[::order]).code == 3
    assert technique.choose(rows((1e-12, 1e-12), (1e-12, 1e-12))[::order]).code == 3


def capped(first, second):
    found = rows(first, second)
    found[1].current = 6e-3
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_choice_within_the_power_share_either_order(order):
    # code 9 is quieter but draws 6 mA, so a 5 mA share hands the choice to code 3
    assert technique.choose(capped((2e-12, 1e-12), (1e-12, 1e-13))[::order], 5e-3).code == 3
    assert technique.choose(capped((2e-12, 1e-12), (1e-12, 1e-13))[::order], 6e-3).code == 9
    with pytest.raises(ValueError, match="no code draws"):
        technique.choose(capped((2e-12, 1e-12), (1e-12, 1e-13))[::order], 3e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_weighs_tail_noise_either_order(order):
    # the tank term falls with amplitude, so a loud tail at code 12 must hand the choice to code 8
    quiet = [point(4, 3e-3, 0.6, 1e-24), point(8, 5e-3, 0.9, 1e-24), point(12, 7e-3, 1.1, 1e-24)]
    loud = [point(4, 3e-3, 0.6, 1e-24), point(8, 5e-3, 0.9, 1e-24), point(12, 7e-3, 1.1, 1e-14)]
    assert technique.choose(technique.budget(quiet[::order], INDUCTANCE, 27)).code == 12
    assert technique.choose(technique.budget(loud[::order], INDUCTANCE, 27)).code == 8


def test_budget_wiring_at_known_values():
    # A = 0.2 + 150*I and C = C0*(1 + b*A^2) are matched exactly by the local quadratics, so
    # every term of a row can be written out by hand
    law, temperature, density = 0.02, 27.0, 4e-22
    currents = np.array([2e-3, 3e-3, 4e-3, 5e-3, 6e-3])
    amplitudes = 0.2 + 150 * currents
    capacitances = CAPACITANCE * (1 + law * amplitudes ** 2)
    frequencies = 1 / (2 * math.pi * np.sqrt(INDUCTANCE * capacitances))
    points = [technique.Point(code=k, current=i, frequency=f, amplitude=a, resistance=3000.0, load=400.0,
                              density=density)
              for k, (i, f, a) in enumerate(zip(currents, frequencies, amplitudes))]
    found = technique.budget(points[::-1], INDUCTANCE, temperature)
    assert [row.code for row in found] == [0, 1, 2, 3, 4]

    row, a, f, c = found[2], amplitudes[2], frequencies[2], capacitances[2]
    omega, alpha = 2 * math.pi * f, 2 * math.pi * 1e6
    qt, qtank = 3000 / (omega * INDUCTANCE), 400 / (omega * INDUCTANCE)
    quality = 1 / (1 / qt + 1 / qtank)
    assert (row.qt, row.qtank, row.quality) == pytest.approx((qt, qtank, quality), rel=1e-9)
    assert row.capacitance == pytest.approx(c, rel=1e-9, abs=0)
    kelvin = temperature + 273.15
    tank = 0.5 * 1.380649e-23 * kelvin / c * omega / quality * 2 / (a ** 2 / 2) / alpha ** 2
    assert row.tank == pytest.approx(tank, rel=1e-9, abs=0)

    def kampm(level, q):
        return q * 2 * law * level ** 2 / (1 + law * level ** 2)

    assert row.kampm == pytest.approx(kampm(a, quality), rel=1e-6)
    upper = 0.5 * (amplitudes[2] + amplitudes[3])
    assert row.bound == pytest.approx(kampm(upper, quality), rel=1e-6)
    shift = omega * row.bound / (2 * quality)
    tail = 0.5 * shift ** 2 * (150 / a) ** 2 * density / alpha ** 2
    assert row.tail == pytest.approx(tail, rel=1e-6, abs=0)


def test_budget_rejects_too_few_codes():
    with pytest.raises(ValueError):
        technique.budget([point(4, 3e-3, 0.6), point(8, 5e-3, 0.9)], INDUCTANCE, 27)
    with pytest.raises(ValueError):
        technique.budget([point(4, 3e-3, 0.6), point(8, 3e-3, 0.9), point(9, 5e-3, 1.0)], INDUCTANCE, 27)


# ---------------------------------------------------------------------------
# Probed copy of the cell
# ---------------------------------------------------------------------------
CASES = Path(__file__).parent / "cases"


def test_probes_sit_on_the_cross_coupled_devices_only():
    text, sources = blocks.probed_cell((CASES / "technique_vco.spice").read_text())
    lines = text.splitlines()
    assert lines[0].split()[:3] == [".subckt", "vco_probed", "outp"]
    assert sources["gate"] == {"outp": ["vgate_xm2", "vgate_xm4"], "outn": ["vgate_xm1", "vgate_xm3"]}
    assert sources["drain"] == {"outp": ["vdrain_xm1", "vdrain_xm3"], "outn": ["vdrain_xm2", "vdrain_xm4"]}
    assert "vgate_xm1 outn xm1_g 0" in lines
    assert "vdrain_xm3 outp xm3_d 0" in lines
    assert any(line.startswith("XM3 xm3_d xm3_g src vss sg13_lv_nmos") for line in lines)
    assert any(line.startswith("XMV1 vbv outp vbv") for line in lines)
    assert "R1 a b 1k" not in text


def test_probes_refuse_a_cell_without_pair():
    with pytest.raises(ValueError):
        blocks.probed_cell((CASES / "technique_nopair.spice").read_text())
    with pytest.raises(ValueError):
        blocks.probed_cell((CASES / "technique_vco.spice").read_text(), cell="nosuchcell")


def test_oscillator_deck_swaps_in_the_probed_cell():
    cell, _ = blocks.probed_cell((CASES / "technique_vco.spice").read_text())
    lines = blocks.oscillator_deck(1.2, 15, cell).splitlines()
    assert lines[0].startswith(".subckt vco_probed ")
    assert [line for line in lines if line.startswith("xvco ")][0].endswith(" vco_probed")
    assert not any(line.startswith(".ic ") for line in lines)
    assert any(line.startswith("ikick outp outn ") for line in lines)
    assert [line for line in lines if line.startswith(".tran ")] == [".tran 1.25e-12 8e-09 4e-09 1.25e-12"]
    assert "vtail0 tail0 0 1.2" in lines and "vtail4 tail4 0 0" in lines and "vtail3 tail3 0 1.2" in lines
