# ---------------------------------------------------------------------------
# test_operating.py: lock points of every band and the pump trim
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from patiq import operating

POINTS = np.linspace(0.35, 0.80, 4)


def straight(start, slope):
    return list(start + slope * (POINTS - 0.35))


def test_slopes_are_placed_between_points():
    frequencies = [7.0e9, 7.1e9, 7.3e9, 7.4e9]
    points = [0.3, 0.4, 0.5, 0.6]
    assert operating.local_slopes(points, frequencies, 0.35) == pytest.approx(1e9)
    assert operating.local_slopes(points, frequencies, 0.45) == pytest.approx(2e9)
    assert operating.local_slopes(points, frequencies, 0.40) == pytest.approx(1.5e9)
    assert operating.local_slopes(points, frequencies, 0.60) == pytest.approx(1e9)


def test_only_bands_that_hold_the_range_inside_the_window():
    # 400 MHz/V over 0.45 V spans 180 MHz; 7.68 to 8.0 GHz is held by bands starting 7.50 to 8.0 GHz
    curves = {0: straight(8.05e9, 400e6), 1: straight(7.90e9, 400e6), 2: straight(7.55e9, 400e6),
              3: straight(7.40e9, 400e6)}
    found = operating.lock_points(curves, POINTS)
    assert sorted({band for band, *_ in found}) == [1, 2]
    band1 = [vctrl for band, vctrl, *_ in found if band == 1]
    band2 = [vctrl for band, vctrl, *_ in found if band == 2]
    assert band1[0] == pytest.approx(0.35, abs=1e-3) and band1[-1] == pytest.approx(0.60, abs=1e-3)
    assert band2[0] == pytest.approx(0.675, abs=1e-3) and band2[-1] == pytest.approx(0.80, abs=1e-3)
    assert all(kvco == pytest.approx(400e6) for *_, kvco in found)
    assert all(7.68e9 - 1e6 <= frequency <= 8.0e9 + 1e6 for _, _, frequency, _ in found)


def test_a_falling_band_fails():
    curves = {0: straight(8.0e9, -400e6), 1: straight(7.8e9, 400e6)}
    with pytest.raises(ValueError):
        operating.lock_points(curves, POINTS)


def test_no_band_in_range_fails():
    curves = {0: straight(9.0e9, 400e6), 1: straight(8.8e9, 400e6)}
    with pytest.raises(ValueError):
        operating.lock_points(curves, POINTS)


def test_points_short_of_the_window_fail():
    curves = {0: [7.8e9, 7.9e9], 1: [7.7e9, 7.8e9]}
    with pytest.raises(ValueError):
        operating.lock_points(curves, [0.4, 0.7])


def test_trim_code_follows_the_tail_steps_and_checks():
    assert [operating.icp_code(tail, (6, 11), (2, 4, 7)) for tail in (0, 5, 6, 10, 11, 31)] == [2, 2, 4, 4, 7, 7]
    assert operating.icp_code(4) == operating.ICP_BY_STEP[0]
    assert operating.icp_code(20) == operating.ICP_BY_STEP[-1]
    for tail in (-1, 32, 2.5):
        with pytest.raises(ValueError):
            operating.icp_code(tail)
    with pytest.raises(ValueError):
        operating.icp_code(3, (6,), (9, 4))
    with pytest.raises(ValueError):
        operating.pump_current({4: 250e-6}, 5)
    with pytest.raises(ValueError):
        operating.pump_current({4: float("nan")}, 4)


def test_trim_code_keeps_the_largest_code_below_the_target():
    # 50 mV a code: 0.52 V sits between codes 10 and 11, 1.04 V between 20 and 21
    amplitudes = [0.05 * code for code in range(32)]
    assert operating.trim_code(amplitudes, 0.52) == 10
    assert operating.trim_code(amplitudes, 1.04) == 20
    assert operating.trim_code(amplitudes, 0.50) == 10
    assert operating.trim_code(amplitudes, 0.01) == 0
    assert operating.trim_code(amplitudes, 5.0) == 31
    # codes that do not start read 0 and are kept
    assert operating.trim_code([0.0] * 4 + [0.4 + 0.05 * code for code in range(28)], 0.52) == 6


def test_trim_code_steps_as_the_logic_does():
    # five reads, top bit first: 16, 8, 12, 10, 11
    asked = []

    def swing(code):
        asked.append(code)
        return 0.05 * code

    assert operating.trim_code(swing, 0.52) == 10
    assert asked == [16, 8, 12, 10, 11]
    # a swing that dips at code 16 sends the search up, where a plain scan would stop at 10
    dipped = [0.05 * code for code in range(32)]
    dipped[16] = 0.3
    assert operating.trim_code(dipped, 0.52) == 16


def test_trim_code_refuses_bad_input():
    amplitudes = [0.05 * code for code in range(32)]
    for target in (0.0, -0.5, float("nan"), None):
        with pytest.raises(ValueError):
            operating.trim_code(amplitudes, target)
    with pytest.raises(ValueError):
        operating.trim_code(amplitudes[:16], 0.5)
    garbled = list(amplitudes)
    garbled[16] = float("nan")
    with pytest.raises(ValueError):
        operating.trim_code(garbled, 0.5)
    with pytest.raises(ValueError):
        operating.trim_code(lambda code: -0.1, 0.5)


def test_trim_table_centres_each_group_in_log_terms():
    # bandwidth (code + 1) x kvco MHz: a group spanning 1.0 to 1.5 sits best at code 3 (4.0 to 6.0 MHz),
    # one at 2.0 to 2.1 at code 1 (4.0 to 4.2 MHz)
    def bandwidth(code, vctrl, kvco):
        return 1e6 * (code + 1) * kvco
    low = [(1, 0.4, 7.8e9, 1.0), (1, 0.7, 7.9e9, 1.5)]
    high = [(2, 0.5, 7.8e9, 2.0), (2, 0.6, 7.9e9, 2.1)]
    assert operating.trim_table([(3, low, bandwidth), (15, high, bandwidth)]) == {0: 3, 2: 1}
    # the worst corner in a group decides: a second corner at 2.5 pulls the group down to code 2
    wide = [(1, 0.4, 7.8e9, 2.5)]
    assert operating.trim_table([(3, low, bandwidth), (4, wide, bandwidth)]) == {0: 2}
    assert operating.trim_table([(4, wide, bandwidth), (3, low, bandwidth)]) == {0: 2}


def test_trim_table_reads_the_gain_at_each_vctrl():
    # a gain that falls by a quarter above 0.65 V leaves code 3 at 3.0 MHz, and code 5 (4.5 to 6.0 MHz) sits best
    def bandwidth(code, vctrl, kvco):
        return 1e6 * (code + 1) * kvco * (0.5 if vctrl > 0.65 else 1.0)
    low = [(1, 0.4, 7.8e9, 1.0), (1, 0.7, 7.9e9, 1.5)]
    assert operating.trim_table([(3, low, bandwidth)]) == {0: 5}


def test_logic_takes_the_same_trim_steps():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "patiq_ctrl.sv").read_text()
    found = {name: int(value) for name, value in
             re.findall(r"localparam logic \[\d:0\] (TAIL_STEP_\w+|ICP_\w+)\s*=\s*\d+'d(\d+);", text)}
    assert (found["TAIL_STEP_LOW"], found["TAIL_STEP_HIGH"]) == operating.TAIL_STEPS
    assert (found["ICP_LOW"], found["ICP_MID"], found["ICP_HIGH"]) == operating.ICP_BY_STEP
