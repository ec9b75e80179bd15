# ---------------------------------------------------------------------------
# test_model_bench.py: model bench helpers, without a simulator
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from patiq import noise
from patiq.loopgain import Loop
from patiq_bench import blocks, model
from patiq_bench.spice import SimulationError

CASES = Path(__file__).parent / "cases"


PORTS = blocks.netlist_text(CASES / "model_ports.spice")


def test_ports_follow_continuation_lines():
    assert blocks.ports(PORTS, "vco")[-4:] == ["settle", "ibias", "vdd", "vss"]


def test_instance_wires_by_name_in_port_order():
    nodes = {"ref": "r", "fb": "f", "en": "vdd", "up": "u", "upb": "ub", "dn": "d", "dnb": "db", "vdd": "vdd",
             "vss": "0", "spare": "x"}
    assert blocks.instance(PORTS, "pfd", "xp", nodes) == "xp r f vdd u ub d db vdd 0 pfd"


def test_an_undriven_port_fails():
    with pytest.raises(ValueError, match="nokit_port"):
        blocks.instance(PORTS, "odd", "xo", {"a": "1", "b": "2"})
    with pytest.raises(ValueError):
        blocks.ports(PORTS, "nokit_cell")


class Row:
    def __init__(self, code, amplitude):
        self.code, self.amplitude = code, amplitude


def test_tail_amplitudes_fill_every_code():
    table = model.tail_amplitudes([Row(9, 0.9), Row(7, 0.7)])
    assert len(table) == 32
    assert table[6] == 0 and table[7] == pytest.approx(0.7) and table[8] == pytest.approx(0.8)
    assert table[31] == pytest.approx(0.9)


def fake_vco_pn(monkeypatch, table):
    monkeypatch.setattr(model, "phase_noise", lambda session, band, vctrl, tail, kvco=None: table)


def test_known_oscillator_table_gives_known_jitter(monkeypatch):
    # a flat -130 dBc/Hz at 8 GHz is -136 dBc/Hz at 4 GHz wherever the loop no longer acts
    fake_vco_pn(monkeypatch, {"offsets_hz": [1e3, 1e9], "total_dbc_hz": [-130.0, -130.0], "by_source": {},
                              "carrier_hz": 8e9})
    offsets, table = model.oscillator_noise(None, 5, 0.55, 15, 360e6)
    quiet = np.array([1e3, 1e9])
    sources = noise.Sources(offsets, table, quiet, np.array([1e-40, 1e-40]), 0.04, -250.0, -250.0, -250.0)
    found = model.jitter_figures([(5, Loop(250e-6, 360e6, varactor_pole=318e6))], sources)
    shaped = noise.density(-136.02) * (100e6 - 10e6)
    assert found["jitter_vco_ps"] == pytest.approx(np.sqrt(shaped) / (2 * np.pi * 4e9) * 1e12, rel=0.1)
    assert found["vco_pn_1mhz_dbc"] == pytest.approx(-130.0)


def test_worst_band_is_picked_in_either_order(monkeypatch):
    # an oscillator falling 20 dB a decade: the narrower loop lets more of it through
    sources = noise.Sources(np.array([1e5, 1e7]), np.array([-90.0, -130.0]), np.array([1e3, 1e9]),
                            np.array([1e-40, 1e-40]), 0.04, -250.0, -250.0, -250.0)
    wide, narrow = Loop(250e-6, 460e6), Loop(250e-6, 270e6)
    assert model.jitter_figures([(1, wide), (2, narrow)], sources)["jitter_band"] == 2
    assert model.jitter_figures([(2, narrow), (1, wide)], sources)["jitter_band"] == 2


def test_garbled_oscillator_table_fails(monkeypatch):
    fake_vco_pn(monkeypatch, {"offsets_hz": [1e6, 1e5], "total_dbc_hz": [-120.0, -110.0], "carrier_hz": 8e9})
    with pytest.raises(ValueError):
        model.oscillator_noise(None, 5, 0.55, 15, 360e6)
    fake_vco_pn(monkeypatch, {"offsets_hz": [1e5, 1e6], "total_dbc_hz": [-110.0, -120.0]})
    with pytest.raises(ValueError):
        model.oscillator_noise(None, 5, 0.55, 15, 360e6)
    fake_vco_pn(monkeypatch, {"offsets_hz": [1e5, 1e6], "total_dbc_hz": [-110.0, -120.0], "carrier_hz": 4e9})
    with pytest.raises(ValueError):
        model.oscillator_noise(None, 5, 0.55, 15, 360e6)


def test_amplitude_targets_invert_the_detector():
    amplitudes, levels = [0.0, 0.5, 1.0], [0.55, 0.60, 0.70]
    found = blocks.amplitude_targets([0.50, 0.58, 0.65, 0.80], amplitudes, levels)
    assert found == pytest.approx([0.0, 0.3, 0.75, 1.5])


def test_reference_block_is_read_from_the_tuning_deck():
    body = "* supplies\nvdd vdd 0 1.2\n\n* reference currents, from vdd\nxr1 vdd ibias 0 rppd\nxr2 vdd x 0 rppd\n\n* tank\n"
    assert blocks.reference_lines(body) == ["xr1 vdd ibias 0 rppd", "xr2 vdd x 0 rppd"]
    with pytest.raises(SimulationError):
        blocks.reference_lines("* supplies\nvdd vdd 0 1.2\n")


class ToneSession:
    """Stands in for a session: each run returns a differential sine of the amplitude set by the tail code."""
    vdd = 1.2

    def __init__(self, amplitude_of, stop=None):
        self.amplitude_of, self.stop, self.names = amplitude_of, stop, []

    def run(self, name, body, probes=()):
        self.names.append(name)
        tail = int(name.split("_t")[1])
        stop = self.stop or blocks.TONE_SETTLE + blocks.TONE_MEASURE
        time = np.linspace(0, stop, 4001)
        return type("Run", (), {"vectors": {
            "time": time, "v(outp)-v(outn)": self.amplitude_of(tail) * np.sin(2 * np.pi * 8e9 * time)}})


def test_swing_reads_the_late_amplitude():
    session = ToneSession(lambda tail: 0.04 * tail)
    assert blocks.swing(session, 8, 20) == pytest.approx(0.80, rel=2e-3)
    assert blocks.swing(session, 8, 10) == pytest.approx(0.40, rel=2e-3)
    assert session.names == ["trim_b08_t20", "trim_b08_t10"]
    # a tank that does not start reads 0, and a run cut short fails
    assert blocks.swing(ToneSession(lambda tail: 0.001), 8, 2) == 0.0
    with pytest.raises(SimulationError):
        blocks.swing(ToneSession(lambda tail: 0.5, stop=1e-9), 8, 20)


def test_trimmed_tail_runs_the_logic_steps_at_its_band():
    session = ToneSession(lambda tail: 0.04 * tail)
    assert blocks.trimmed_tail(session, 11, 0.62) == 15
    assert session.names == [f"trim_b11_t{tail:02d}" for tail in (16, 8, 12, 14, 15)]
    assert blocks.trimmed_tail(ToneSession(lambda tail: 0.04 * tail), 11, 1.24) == 31


def test_trim_rule_error_counts_codes_either_way():
    from patiq.fit import load
    fit = load(CASES / "fit_typical.json")
    rule = blocks.operating.trim_code(fit.tail_amplitude_v, fit.amp_target_v[blocks.AMP_CODE] + fit.comparator_offset_v)
    assert model.trim_rule_error(fit, {"tail": rule}) == 0
    assert model.trim_rule_error(fit, {"tail": rule + 2}) == 2
    assert model.trim_rule_error(fit, {"tail": rule - 3}) == 3
    for found in ({}, {"tail": None}, {"tail": 32}, {"tail": 7.0}):
        with pytest.raises(ValueError):
            model.trim_rule_error(fit, found)
