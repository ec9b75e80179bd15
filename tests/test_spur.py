# ---------------------------------------------------------------------------
# test_spur.py: vctrl ripple, FM sidebands and the pump's balance
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from patiq import spur
from patiq.waveform import MeasurementError
from patiq_bench import blocks

CASES = Path(__file__).parent / "cases"
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
KVCO = 400e6


def ripple(amplitudes, cycles=10, drift=0.0, step=2e-12, phase=0.7):
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    signal = 0.55 + drift * time / PERIOD
    for k, amplitude in enumerate(amplitudes, start=1):
        signal = signal + amplitude * np.cos(2 * math.pi * k * REFERENCE * time + phase * k)
    return time, signal


# ---------------------------------------------------------------------------
# Ripple and sideband
# ---------------------------------------------------------------------------
def test_ripple_tones_of_a_known_signal():
    time, signal = ripple([100e-6, 0.0, 30e-6])
    tones = spur.ripple_tones(time, signal, PERIOD, 8, harmonics=4)
    assert tones == pytest.approx([100e-6, 0.0, 30e-6, 0.0], abs=2e-7)


def test_drift_does_not_read_as_ripple():
    time, signal = ripple([10e-6], drift=50e-6)
    tones = spur.ripple_tones(time, signal, PERIOD, 8, harmonics=3)
    assert tones == pytest.approx([10e-6, 0.0, 0.0], abs=3e-7)


def test_sideband_of_a_known_ripple():
    # 100 uV at 250 MHz with 400 MHz/V: beta = 1.6e-4, sideband beta/2 = -81.94 dBc
    time, signal = ripple([100e-6])
    tones = spur.ripple_tones(time, signal, PERIOD, 8, harmonics=2)
    harmonic, level = spur.worst_spur(KVCO, tones, REFERENCE)
    assert harmonic == 1
    assert level == pytest.approx(20 * math.log10(400e6 * 100e-6 / (2 * 250e6)), abs=0.02)
    assert level == pytest.approx(-81.94, abs=0.02)


@pytest.mark.parametrize("order", [(100e-6, 300e-6), (300e-6, 100e-6)])
def test_worst_sideband_in_either_order(order):
    # at 2*fref a tone needs twice the amplitude to give the same sideband
    harmonic, level = spur.worst_spur(KVCO, np.array(order), REFERENCE)
    levels = spur.sideband_dbc(KVCO, np.array(order), REFERENCE * np.array([1, 2]))
    assert level == pytest.approx(max(levels))
    assert harmonic == (2 if order[1] / 2 > order[0] else 1)


def test_charge_per_cycle():
    time = np.arange(0, 10 * PERIOD, 1e-12)
    current = np.where((time % PERIOD) < 100e-12, 50e-6, 0.0) - 1e-6
    assert spur.charge_per_cycle(time, current, PERIOD, 6) == pytest.approx(50e-6 * 100e-12 - 1e-6 * PERIOD, rel=2e-2)


@pytest.mark.parametrize("order", [1, -1])
def test_balance_offset_in_either_order(order):
    offsets = np.array([-15e-12, 15e-12])[::order]
    charges = 2e-16 * (offsets - 7e-12) / 1e-12
    assert spur.balance_offset(offsets, charges) == pytest.approx(7e-12)


@pytest.mark.parametrize("garble", ["nan", "short", "length", "kvco"])
def test_spur_refuses_bad_input(garble):
    time, signal = ripple([100e-6])
    if garble == "nan":
        signal[50] = np.nan
    elif garble == "short":
        time, signal = time[:100], signal[:100]
    elif garble == "length":
        signal = signal[:-1]
    with pytest.raises(MeasurementError):
        tones = spur.ripple_tones(time, signal, PERIOD, 8)
        spur.worst_spur(0.0 if garble == "kvco" else KVCO, tones, REFERENCE)


def test_balance_refuses_a_pump_that_does_not_respond():
    with pytest.raises(MeasurementError):
        spur.balance_offset([-15e-12, 15e-12], [1e-15, -1e-15])
    with pytest.raises(MeasurementError):
        spur.balance_offset([-15e-12, 15e-12], [1e-15, 1.0001e-15])
    with pytest.raises(MeasurementError):
        spur.balance_offset([1e-12], [1e-15])


# ---------------------------------------------------------------------------
# Bench wiring by port name
# ---------------------------------------------------------------------------
def test_instance_follows_the_port_list():
    text = ".subckt pfd ref fb en up upb dn dnb vdd vss\n.ends\n"
    nets = {"ref": "r", "fb": "f", "en": "on", "up": "u", "upb": "ub", "dn": "d", "dnb": "db", "vdd": "vdd", "vss": "vss"}
    assert blocks.instance(text, "pfd", "xpfd", nets) == "xpfd r f on u ub d db vdd vss pfd"
    old = ".subckt pfd ref fb up upb dn dnb vdd vss\n.ends\n"
    assert blocks.instance(old, "pfd", "xpfd", nets) == "xpfd r f u ub d db vdd vss pfd"
    with pytest.raises(ValueError, match="en"):
        blocks.instance(text, "pfd", "xpfd", {key: value for key, value in nets.items() if key != "en"})


def test_internal_nodes_of_the_filter():
    text = (CASES / "vco_pn_cell_rc.spice").read_text()
    assert "vvar" in blocks.internal_nodes(text, "vco")
    assert "vctrl" not in blocks.internal_nodes(text, "vco")
