# ---------------------------------------------------------------------------
# test_loop.py: loop deck codes and device count
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from patiq.waveform import crossings
from patiq_bench.blocks import core_codes
from patiq_bench.loop import FB_FIRST, REPLACED, Lanes, Oscillator, count_mosfets, settling_core
from patiq_bench.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def levels(lines, name):
    return {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith(f"v{name}")}


def test_band_code_sets_its_own_bits():
    found = levels(core_codes(1.2, band=4, tail=17, icp=4), "band")
    assert found == {"band[3]": 0, "band[2]": 1.2, "band[1]": 0, "band[0]": 0}


def test_tail_code_msb_and_lsb():
    found = levels(core_codes(1.2, band=0, tail=17, icp=4), "tail")
    assert found == {"tail[4]": 1.2, "tail[3]": 0, "tail[2]": 0, "tail[1]": 0, "tail[0]": 1.2}


def test_count_expands_hierarchy():
    assert count_mosfets([CASES / "loop_count.spice"]) == 7


def test_count_needs_the_top():
    with pytest.raises(ValueError):
        count_mosfets([CASES / "loop_count.spice"], top="nokit_core")


def test_count_follows_continuation_lines():
    assert count_mosfets([CASES / "loop_count.spice"], top="patiq_wide") == 3


# ---- settling deck: behavioural oscillator and dividers ----

CORE = Path(__file__).parents[1] / "spice" / "core.spice"


def test_settling_core_drops_the_oscillator_and_dividers():
    text, ports = settling_core(CORE.read_text())
    names = {line.split()[0].lower() for line in text.splitlines()[1:-1]}
    assert not names & set(REPLACED)
    assert {"xpfd", "xcp", "xlf", "xwide", "xbias", "xbandgap", "xclo", "xchi"} <= names
    assert "fb" in ports and "vctrl" in ports
    assert not {"tankp", "tankn", "out_i", "fbclk"} & set(text.split())


def test_settling_core_needs_every_replaced_instance():
    text = CORE.read_text().replace("xfb out_i", "xfeedback out_i")
    with pytest.raises(ValueError):
        settling_core(text)
    with pytest.raises(ValueError):
        settling_core(text.replace("patiq_core", "other_core"))


def source_expression(line, vctrl=None, phase=0.0, time=None):
    """Value of a B-source's expression with v(vctrl), v(fb_phase) and time put in."""
    expression = line.split("=", 1)[1]
    names = {"tanh": np.tanh, "sin": np.sin, "time": time}
    expression = expression.replace("v(vctrl)", repr(vctrl)).replace("v(fb_phase)", repr(phase))
    return eval(expression, {"__builtins__": {}}, names)


def oscillator(coefficients):
    text, ports = settling_core(CORE.read_text())
    return Oscillator(text, ports, coefficients, 0.55, 1.6e-12, 0.8e9)


def test_phase_source_follows_the_fitted_tuning():
    # 8 GHz + 400 MHz/V + 1 GHz/V^2 about 0.55 V: at 0.60 V, 8.0225 GHz, so fb's phase gains
    # 22.5 MHz / 32 cycles a second, fed as 1 nA per hertz
    found = oscillator((1e9, 400e6, 8e9))
    line = next(line for line in found.lines(1.2) if line.startswith("bphase"))
    assert found.frequency(0.60) == pytest.approx(8.0225e9)
    assert source_expression(line, vctrl=0.60) == pytest.approx(1e-9 * 22.5e6 / 32, rel=1e-6)
    assert source_expression(line, vctrl=0.50) == pytest.approx(1e-9 * -17.5e6 / 32, rel=1e-6)


def test_feedback_source_edge_and_period():
    found = oscillator((0.0, 400e6, 8e9))
    line = next(line for line in found.lines(1.2) if line.startswith("bfb"))
    time = np.arange(0, 12e-9, 0.1e-12)
    wave = source_expression(line, time=time)
    rising = crossings(time, wave, 0.6)
    assert rising == pytest.approx(FB_FIRST + np.arange(3) * 4e-9, abs=0.05e-12)
    ten = crossings(time, wave, 0.12)[0]
    ninety = crossings(time, wave, 1.08)[0]
    assert ninety - ten == pytest.approx(30e-12, rel=0.05)
    # a phase ahead by a tenth of a cycle moves every edge 0.4 ns earlier
    early = crossings(time, source_expression(line, phase=0.1, time=time), 0.6)
    assert early[0] == pytest.approx(FB_FIRST - 0.4e-9, abs=0.05e-12)


def test_varactor_port_is_its_measured_c_and_pole():
    lines = oscillator((0.0, 400e6, 8e9)).lines(1.2)
    capacitance = float(next(line for line in lines if line.startswith("cvaractor")).split()[3])
    resistance = float(next(line for line in lines if line.startswith("rvaractor")).split()[3])
    assert capacitance == pytest.approx(1.6e-12, rel=1e-4)
    assert 1 / (2 * np.pi * resistance * capacitance) == pytest.approx(0.8e9, rel=1e-4)


def test_lanes_pass_values_both_ways():
    lanes = Lanes()
    order = []

    def first():
        lanes.put("a", 1)
        order.append(("first", lanes.get("b")))

    def second():
        order.append(("second", lanes.get("a")))
        lanes.put("b", 2)

    lanes.run(first, second)
    assert sorted(order) == [("first", 2), ("second", 1)]


def test_a_failing_lane_stops_the_other_at_its_wait():
    lanes = Lanes()

    def failing():
        raise SimulationError("ngspice failed")

    def waiting():
        lanes.get("never put")

    with pytest.raises(SimulationError, match="ngspice failed"):
        lanes.run(waiting, failing)


class FreeSession:
    """Stands in for a session: fb rises every 4 ns from 1.5 ns, ref_buf once at the probe's time plus 80 ps."""
    vdd = 1.2

    def transient(self, name, body, stop, probes):
        from patiq_bench.loop import FB, PROBE, REF
        time = np.linspace(0, stop, 200001)
        fb = np.where(((time - 1.5e-9) % 4e-9 < 2e-9) & (time >= 1.5e-9), 1.2, 0.0)
        ref = np.where(time >= PROBE + 80e-12, 1.2, 0.0)
        return type("Run", (), {"vectors": {"time": time, FB: fb, REF: ref}})


def test_free_run_gives_its_first_edges():
    from patiq_bench.loop import free_run
    (first,), path = free_run(FreeSession(), "free", "", 11e-9)
    (first, second), _ = free_run(FreeSession(), "free", "", 11e-9, 2)
    assert first == pytest.approx(1.5e-9, abs=1e-12) and second == pytest.approx(5.5e-9, abs=1e-12)
    assert path == pytest.approx(80e-12, abs=1e-12)
    with pytest.raises(SimulationError):
        free_run(FreeSession(), "free", "", 4e-9, 2)


def test_deck_holds_the_pump_off_until_its_enable():
    from patiq_bench.loop import ENABLE, deck_body
    early = [line for line in deck_body(1.2, 5, 8, 2, 0.57, None, 10e-9).splitlines() if line.startswith("vpump")]
    late = [line for line in deck_body(1.2, 5, 8, 2, 0.57, None, 10e-9, enable=7.5e-9).splitlines()
            if line.startswith("vpump")]
    assert early == [f"vpump pump_src 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + 50e-12:.4e} 1.2)"]
    assert late == ["vpump pump_src 0 pwl(0 0 7.5000e-09 0 7.5500e-09 1.2)"]
