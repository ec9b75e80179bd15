# ---------------------------------------------------------------------------
# test_loopgain.py: loop gain, bandwidth and margin
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from patiq.loopgain import Loop


def test_plan_loop_at_both_ends_of_kvco():
    # Icp 250 uA, R 8 k, C1 27 pF, C2 1.35 pF, N 32: 3.7-6.6 MHz and 64-65 deg for 270-460 MHz/V
    slow, fast = Loop(250e-6, 270e6), Loop(250e-6, 460e6)
    assert slow.bandwidth() == pytest.approx(3.7e6, rel=0.05)
    assert fast.bandwidth() == pytest.approx(6.6e6, rel=0.05)
    assert slow.phase_margin() == pytest.approx(64.5, abs=1.5)
    assert fast.phase_margin() == pytest.approx(64.5, abs=1.5)
    assert 2.3e6 < slow.crossover() < 2.7e6


def test_pfd_gain_left_out_is_caught():
    # a loop sized without Icp/2pi crosses 2 pi lower; the same pump with 2 pi less gain shows it
    right = Loop(250e-6, 360e6).crossover()
    low = Loop(250e-6 / (2 * np.pi), 360e6).crossover()
    assert right / low > 3


def test_integrator_pole_at_dc():
    loop = Loop(250e-6, 360e6)
    assert abs(loop.open_loop(1e3)) > 1e3
    assert np.angle(loop.open_loop(1e3), deg=True) == pytest.approx(-180, abs=5)


def test_gain_scales_bandwidth_up():
    assert Loop(250e-6, 460e6).bandwidth() > Loop(250e-6, 270e6).bandwidth()


def test_bad_inputs_fail():
    for icp, kvco in ((0, 360e6), (250e-6, -1), (float("nan"), 360e6)):
        with pytest.raises(ValueError):
            Loop(icp, kvco)
