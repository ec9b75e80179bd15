# ---------------------------------------------------------------------------
# test_response.py: phase and frequency steps, continuous and sampled
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from patiq import response
from patiq.loopgain import Loop

ICP, KVCO, R, C1, N = 250e-6, 360e6, 8e3, 27e-12, 32


def second_order():
    loop = Loop(ICP, KVCO, R, C1, 1e-19, N)
    wn = math.sqrt(ICP * KVCO / (N * C1))
    return loop, wn, R * C1 * wn / 2


def test_phase_step_is_textbook_second_order():
    loop, wn, zeta = second_order()
    times = np.linspace(0, 1e-6, 1001)
    found = response.phase_step(loop, -100e-12, times)
    # error of s^2 / (s^2 + 2 zeta wn s + wn^2), zeta above 1 here: two real poles
    assert zeta > 1
    p1, p2 = -wn * (zeta - math.sqrt(zeta ** 2 - 1)), -wn * (zeta + math.sqrt(zeta ** 2 - 1))
    expected = -100e-12 * (p1 * np.exp(p1 * times) - p2 * np.exp(p2 * times)) / (p1 - p2)
    assert np.allclose(found, expected, atol=0.05e-12)
    assert found[0] == pytest.approx(-100e-12)


def test_phase_step_underdamped():
    loop = Loop(ICP, KVCO, 2e3, C1, 1e-19, N)
    wn = math.sqrt(ICP * KVCO / (N * C1))
    zeta = 2e3 * C1 * wn / 2
    assert zeta < 1
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 2e-6, 2001)
    expected = np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * times))
    assert np.allclose(response.phase_step(loop, 1e-12, times), 1e-12 * expected, atol=1e-15)


def test_frequency_step_settles_at_n_times_delta_with_no_phase_error():
    loop = Loop(ICP, KVCO, varactor_pole=318e6)
    found = response.frequency_step(loop, 1e6, np.linspace(0, 4e-6, 4001))
    assert found["frequency"][-1] == pytest.approx(32e6, rel=1e-4)
    assert abs(found["error"][-1]) < 1e-15
    # a faster reference leaves fb behind first: positive error
    assert found["error"][100] > 0


def test_sampled_agrees_with_continuous_for_a_narrow_loop():
    loop = Loop(ICP, 100e6)
    sampled = response.edge_errors(loop, -100e-12, 300)
    continuous = response.edge_errors_continuous(loop, -100e-12, 300)
    assert sampled[0] == pytest.approx(-100e-12)
    assert response.step_mismatch_pct(sampled, continuous, 100e-12) < 3
    assert abs(sampled[-1]) < 5e-12


def test_sampled_sign_follows_the_step():
    loop = Loop(ICP, KVCO, varactor_pole=318e6, varactor_c=0.5e-12)
    lagging = response.edge_errors(loop, 50e-12, 40)
    leading = response.edge_errors(loop, -50e-12, 40)
    assert lagging[0] == pytest.approx(50e-12) and leading[0] == pytest.approx(-50e-12)
    assert 0 < lagging[5] < 50e-12 and -50e-12 < leading[5] < 0


def test_sampled_charge_matches_hand_value():
    # one dn pulse of 100 ps at 250 uA puts 25 fC on C2: vctrl drops Q / C2 before the zero responds
    loop = Loop(ICP, KVCO)
    machine = response.Sampled(loop)
    state = machine.advance(np.zeros(3), 100e-12, -ICP)
    assert state[1] == pytest.approx(-25e-15 / 1.35e-12, rel=0.02)


def test_mismatch_is_symmetric_and_scaled():
    a, b = np.array([-100e-12, -50e-12, 0.0]), np.array([-100e-12, -40e-12, 2e-12])
    assert response.step_mismatch_pct(a, b, -100e-12) == pytest.approx(10)
    assert response.step_mismatch_pct(b, a, 100e-12) == pytest.approx(10)


def test_settling_finds_the_last_excursion():
    errors = np.array([5.0, -3.0, 0.5, 2.0, 0.2, 0.1]) * 1e-12
    assert response.settling(errors, 1e-12, 250e6) == pytest.approx(4 / 250e6)
    assert response.settling(errors[::-1], 1e-12, 250e6) is None


def test_bad_inputs_fail():
    loop = Loop(ICP, KVCO)
    with pytest.raises(ValueError):
        response.edge_errors(loop, 0.0, 10)
    with pytest.raises(ValueError):
        response.edge_errors(loop, float("nan"), 10)
    with pytest.raises(ValueError):
        response.edge_errors(loop, 1e-12, 1)
    with pytest.raises(ValueError):
        response.phase_step(loop, 1e-12, [0, 1e-9, 3e-9])
    with pytest.raises(ValueError):
        response.step_mismatch_pct([1.0, 2.0], [1.0], 1.0)
    with pytest.raises(ValueError):
        response.step_mismatch_pct([1.0, float("nan")], [1.0, 2.0], 1.0)
    with pytest.raises(ValueError):
        response.step_mismatch_pct([1.0, 2.0], [1.0, 2.0], 0.0)


def test_settled_after_on_a_time_axis():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    assert response.settled_after(times, [3.0, -2.0, 0.5, 0.1], 1.0) == 2.0
    assert response.settled_after(times, [0.1, 0.2, 0.1, 0.1], 1.0) == 0.0
    assert response.settled_after(times, [0.1, 0.2, 0.1, 5.0], 1.0) is None
    with pytest.raises(ValueError):
        response.settled_after(times, [0.1, 0.2], 1.0)


def test_sampled_agrees_with_continuous_with_the_branch():
    loop = Loop(ICP, 100e6, varactor_pole=318e6, varactor_c=1e-12, branch_r=98e3, branch_c=2e-12)
    sampled = response.edge_errors(loop, -100e-12, 300)
    continuous = response.edge_errors_continuous(loop, -100e-12, 300)
    assert response.step_mismatch_pct(sampled, continuous, 100e-12) < 3
    # the branch slows the step against the same loop without it
    bare = response.edge_errors(Loop(ICP, 100e6, varactor_pole=318e6, varactor_c=1e-12), -100e-12, 300)
    assert response.step_mismatch_pct(sampled, bare, 100e-12) > 0.5


def test_branch_state_holds_the_charge():
    # a 100 ps up pulse leaves 25 fC on C2 at once; the branch's capacitor has taken none yet
    loop = Loop(ICP, KVCO, branch_r=98e3, branch_c=2e-12)
    machine = response.Sampled(loop)
    state = machine.advance(np.zeros(4), 100e-12, ICP)
    assert state[1] == pytest.approx(25e-15 / 1.35e-12, rel=0.02)
    assert abs(state[2]) < 1e-3 * state[1]
    # long after, C1, C2 and the branch share it
    state = machine.advance(state, 20e-6, 0.0)
    assert state[2] == pytest.approx(25e-15 / (27e-12 + 1.35e-12 + 2e-12), rel=0.02)


def test_residual_fit_finds_a_known_gain_and_lag():
    loop = Loop(ICP, KVCO, varactor_pole=318e6, varactor_c=1e-12, branch_r=98e3, branch_c=2e-12)
    measured = response.edge_errors(response.with_residual(loop, 0.83, 4.3e-9), -100e-12, 40)
    found = response.fit_residual(loop, measured)
    assert found["gain"] == pytest.approx(0.83, abs=0.01)
    assert found["lag"] == pytest.approx(4.3e-9, abs=0.3e-9)
    assert found["mismatch_pct"] < 0.5
    # the loop itself needs neither
    found = response.fit_residual(loop, response.edge_errors(loop, 100e-12, 40))
    assert found["gain"] == pytest.approx(1.0, abs=0.01) and found["lag"] < 0.3e-9


def test_residual_fit_of_garbled_input_fails():
    loop = Loop(ICP, KVCO)
    with pytest.raises(ValueError):
        response.fit_residual(loop, [-100e-12, np.nan, -50e-12, -20e-12])
    with pytest.raises(ValueError):
        response.fit_residual(loop, [-100e-12, -50e-12])
