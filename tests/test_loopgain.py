# ---------------------------------------------------------------------------
# test_loopgain.py: loop gain, bandwidth and margin
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from patiq.loopgain import Loop

# Second-order loop: C2 and the varactor pole gone, so H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
ICP, KVCO, R, C1, N = 250e-6, 360e6, 8e3, 27e-12, 32


def second_order():
    loop = Loop(ICP, KVCO, R, C1, 1e-19, N)
    wn = math.sqrt(ICP * KVCO / (N * C1))
    return loop, wn, R * C1 * wn / 2


def test_second_order_bandwidth_is_textbook():
    loop, wn, zeta = second_order()
    a = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    assert loop.bandwidth() == pytest.approx(expected, rel=2e-3)


def test_second_order_crossover_and_margin():
    loop, wn, zeta = second_order()
    # |G| = 1 where (wn^2 / w^2) sqrt(1 + (2 zeta w / wn)^2) = 1
    x = math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    assert loop.crossover() == pytest.approx(x * wn / (2 * math.pi), rel=1e-4)
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(2 * zeta * x)), abs=0.05)


def test_plan_loop_at_both_ends_of_kvco():
    # Icp 250 uA, R 8 k, C1 27 pF, C2 1.35 pF, N 32: 3.7-6.6 MHz and 64-65 deg for 270-460 MHz/V
    slow, fast = Loop(250e-6, 270e6), Loop(250e-6, 460e6)
    assert slow.bandwidth() == pytest.approx(3.7e6, rel=0.05)
    assert fast.bandwidth() == pytest.approx(6.6e6, rel=0.05)
    assert slow.phase_margin() == pytest.approx(64.5, abs=1.5)
    assert fast.phase_margin() == pytest.approx(64.5, abs=1.5)
    assert 2.3e6 < slow.crossover() < 2.7e6


def test_pfd_gain_left_out_is_caught():
    right = Loop(250e-6, 360e6).crossover()
    low = Loop(250e-6 / (2 * np.pi), 360e6).crossover()
    assert right / low > 3


def test_integrator_pole_at_dc():
    loop = Loop(250e-6, 360e6)
    assert abs(loop.open_loop(1e3)) > 1e3
    assert np.angle(loop.open_loop(1e3), deg=True) == pytest.approx(-180, abs=5)


def test_gain_scales_bandwidth_up():
    assert Loop(250e-6, 460e6).bandwidth() > Loop(250e-6, 270e6).bandwidth()


# ---------------------------------------------------------------------------
# Varactor node
# ---------------------------------------------------------------------------
def test_varactor_pole_costs_its_phase_at_crossover():
    bare = Loop(250e-6, 360e6)
    poled = Loop(250e-6, 360e6, varactor_pole=50e6)
    lost = bare.phase_margin() - poled.phase_margin()
    # an unloaded pole takes atan(fc / fp) at about the same crossover
    assert lost == pytest.approx(math.degrees(math.atan(bare.crossover() / 50e6)), abs=0.3)
    assert poled.bandwidth() > bare.bandwidth()


def test_polynomials_agree_with_the_network():
    loop = Loop(250e-6, 400e6, varactor_pole=318e6, varactor_c=2.5e-12)
    numerator, denominator = loop.open_loop_polynomials()
    frequency = np.array([1e5, 3e6, 40e6, 500e6])
    s = 2j * np.pi * frequency
    assert np.allclose(np.polyval(numerator, s) / np.polyval(denominator, s), loop.open_loop(frequency), rtol=1e-9)


def test_loaded_varactor_node_adds_to_c2():
    # below its pole, 2.5 pF behind 200 ohm acts as 2.5 pF more of C2
    loaded = Loop(250e-6, 400e6, c2=1.35e-12, varactor_pole=1 / (2 * math.pi * 200 * 2.5e-12), varactor_c=2.5e-12)
    folded = Loop(250e-6, 400e6, c2=3.85e-12)
    assert loaded.phase_margin() == pytest.approx(folded.phase_margin(), abs=1.0)
    assert loaded.phase_margin() < Loop(250e-6, 400e6).phase_margin() - 10


def test_peaking_and_stability():
    loop = Loop(250e-6, 360e6, varactor_pole=318e6)
    assert loop.stable()
    assert 0.5 < loop.peaking_db() < 3


def test_bad_inputs_fail():
    for icp, kvco in ((0, 360e6), (250e-6, -1), (float("nan"), 360e6), (float("inf"), 360e6)):
        with pytest.raises(ValueError):
            Loop(icp, kvco)
    with pytest.raises(ValueError):
        Loop(250e-6, 360e6, varactor_pole=-1.0)
    with pytest.raises(ValueError):
        Loop(250e-6, 360e6, varactor_c=1e-12)
    with pytest.raises(ValueError):
        Loop(250e-6, 360e6, varactor_pole=3e8, varactor_c=-1e-12)


# ---------------------------------------------------------------------------
# Comparators' branch
# ---------------------------------------------------------------------------
def test_branch_enters_polynomials_and_network_alike():
    loop = Loop(250e-6, 400e6, varactor_pole=318e6, varactor_c=1e-12, branch_r=98e3, branch_c=2e-12)
    numerator, denominator = loop.open_loop_polynomials()
    frequency = np.array([1e5, 8e5, 3e6, 40e6, 500e6])
    s = 2j * np.pi * frequency
    assert np.allclose(np.polyval(numerator, s) / np.polyval(denominator, s), loop.open_loop(frequency), rtol=1e-9)
    # hand value of the shunt network at 1 MHz
    w = 2 * np.pi * 1e6
    admittance = (1j * w * 1.35e-12 + 1j * w * 27e-12 / (1 + 1j * w * 8e3 * 27e-12)
                  + 1j * w * 1e-12 / (1 + 1j * w / (2 * np.pi * 318e6))
                  + 1j * w * 2e-12 / (1 + 1j * w * 98e3 * 2e-12))
    assert loop.impedance(1j * w) == pytest.approx(1 / admittance, rel=1e-9)


def test_branch_limits():
    bare = Loop(250e-6, 360e6)
    # far above every loop frequency the branch is a capacitance on vctrl; a very large R removes it
    stiff = Loop(250e-6, 360e6, branch_r=1.0, branch_c=2e-12)
    folded = Loop(250e-6, 360e6, c2=1.35e-12 + 2e-12)
    light = Loop(250e-6, 360e6, branch_r=1e12, branch_c=2e-12)
    assert stiff.bandwidth() == pytest.approx(folded.bandwidth(), rel=1e-3)
    assert light.bandwidth() == pytest.approx(bare.bandwidth(), rel=1e-3)
    # the review's branch, 98 kohm and 2 pF, takes 5 to 10 % of the bandwidth
    loaded = Loop(250e-6, 360e6, branch_r=98e3, branch_c=2e-12)
    assert 0.90 < loaded.bandwidth() / bare.bandwidth() < 0.95


def test_branch_bad_inputs_fail():
    for r, c in ((98e3, 0.0), (0.0, 2e-12), (-1.0, 2e-12), (98e3, float("nan")), (float("inf"), 2e-12)):
        with pytest.raises(ValueError):
            Loop(250e-6, 360e6, branch_r=r, branch_c=c)
