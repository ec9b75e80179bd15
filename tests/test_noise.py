# ---------------------------------------------------------------------------
# test_noise.py: loop-shaped phase noise, jitter and reference spur
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from patiq import noise
from patiq.loopgain import Loop


def flat_sources(vco=-200.0, pump=1e-40, reference=-250.0, divider=-250.0, output=-250.0):
    offsets = np.array([1e3, 1e9])
    return noise.Sources(offsets, np.array([vco, vco]), offsets, np.array([pump, pump]), 0.025,
                         reference, divider, output)


def test_flat_decade_integral():
    # -100 dBc/Hz from 1 to 10 MHz: 2 x 1e-10 x 9e6 = 1.8e-3 rad^2, 1.688 ps at 4 GHz
    offsets = np.array([1e5, 1e8])
    s_phi = noise.density([-100.0, -100.0])
    assert noise.integrate(offsets, s_phi, (1e6, 1e7)) == pytest.approx(1.8e-3, rel=1e-3)
    assert noise.jitter(offsets, s_phi, 4e9, (1e6, 1e7)) == pytest.approx(1.688e-12, rel=1e-3)


def test_twenty_db_per_decade_integral():
    # L = -100 dBc/Hz at 1 MHz falling 20 dB/decade: integral of 2e-10 (1e6/f)^2 from 1e5 to 1e7 = 2e2 (1e-5 - 1e-7)
    offsets = np.array([1e5, 1e6, 1e7])
    table = np.array([-80.0, -100.0, -120.0])
    grid = noise.offsets_grid((1e5, 1e7))
    s_phi = noise.density(noise.interpolate_dbc(grid, offsets, table))
    assert noise.integrate(grid, s_phi, (1e5, 1e7)) == pytest.approx(2e-10 * 1e12 * (1e-5 - 1e-7), rel=2e-3)


def test_interpolation_extends_the_end_slopes():
    found = noise.interpolate_dbc([1e4, 1e8], [1e5, 1e6, 1e7], [-80.0, -100.0, -120.0])
    assert found == pytest.approx([-60.0, -140.0])


def test_reference_floor_is_multiplied_to_the_output_inside_the_loop():
    loop = Loop(250e-6, 360e6, varactor_pole=318e6)
    offsets, terms = noise.shaped(loop, flat_sources(reference=-150.0), np.array([1e4, 1e8]))
    # N / 2 = 16 at the 4 GHz output: -150 + 24.08 dB inside the band, falling outside
    assert noise.dbc_hz(terms["reference"][0]) == pytest.approx(-150 + 20 * math.log10(16), abs=0.05)
    assert noise.dbc_hz(terms["reference"][1]) < -150


def test_vco_noise_is_high_passed_and_halved():
    loop = Loop(250e-6, 360e6, varactor_pole=318e6)
    offsets, terms = noise.shaped(loop, flat_sources(vco=-130.0), np.array([1e4, 1e8]))
    assert noise.dbc_hz(terms["vco"][1]) == pytest.approx(-136.02, abs=0.1)
    assert noise.dbc_hz(terms["vco"][0]) < -180


def test_pump_noise_referred_to_the_input():
    # inside the band the pump's density in, over (Icp / 2 pi)^2, reads as reference phase times (N/2)^2
    icp, pump, duty = 250e-6, 1e-22, 0.025
    loop = Loop(icp, 360e6)
    sources = flat_sources(pump=pump)
    sources.pump_duty = duty
    _, terms = noise.shaped(loop, sources, np.array([1e3]))
    expected = pump * duty / (icp / (2 * math.pi)) ** 2 * 16 ** 2
    assert terms["pump"][0] == pytest.approx(expected, rel=0.01)


def test_filter_resistor_noise_inside_the_band():
    # far inside the band the resistor's voltage is cancelled; near crossover it shows
    loop = Loop(250e-6, 360e6)
    _, terms = noise.shaped(loop, flat_sources(), np.array([1e3, 3e6]))
    assert terms["filter"][1] > 100 * terms["filter"][0]


def test_budget_adds_in_power():
    loop = Loop(250e-6, 360e6)
    found = noise.jitter_budget(loop, flat_sources(vco=-140.0, output=-150.0), 4e9)
    parts = [value for name, value in found.items() if name != "total"]
    assert found["total"] == pytest.approx(math.sqrt(sum(p ** 2 for p in parts)))
    assert found["output"] == pytest.approx(math.sqrt(2e-15 * (1e8 - 1e4)) / (2 * math.pi * 4e9), rel=1e-3)


def test_known_spur():
    # 400 MHz/V and 1 mV at 250 MHz: beta 1.6e-3 at 8 GHz, 0.8e-3 at 4 GHz, sideband -67.96 dBc
    assert noise.spur_dbc(400e6, 1e-3, 250e6) == pytest.approx(-67.96, abs=0.01)
    assert noise.spur_dbc(400e6, 1e-3, 250e6, divide=1) == pytest.approx(-61.94, abs=0.01)


def test_ripple_from_a_charge_train():
    loop = Loop(250e-6, 360e6)
    omega = 2 * math.pi * 250e6
    impedance = 1 / (1j * omega * 1.35e-12 + 1 / (8e3 + 1 / (1j * omega * 27e-12)))
    assert noise.ripple_from_charge(loop, 1e-15, 250e6) == pytest.approx(2 * 1e-15 * 250e6 * abs(impedance), rel=1e-6)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        noise.integrate([1e5, 1e6], [1e-12, 1e-12], (1e4, 1e6))
    with pytest.raises(ValueError):
        noise.integrate([1e6, 1e5], [1e-12, 1e-12], (1e5, 1e6))
    with pytest.raises(ValueError):
        noise.integrate([1e5, 1e6], [1e-12, -1e-12], (1e5, 1e6))
    with pytest.raises(ValueError):
        noise.interpolate_dbc([1e6], [1e5, 1e6], [-100.0])
    with pytest.raises(ValueError):
        noise.interpolate_dbc([1e6], [1e5, 1e6], [-100.0, float("nan")])
    with pytest.raises(ValueError):
        noise.interpolate_dbc([1e6], ["a", "b"], [-100.0, -110.0])
    with pytest.raises(ValueError):
        noise.spur_dbc(400e6, 0.0, 250e6)
    with pytest.raises(ValueError):
        noise.spur_dbc(400e6, 1.0, 250e6)
    with pytest.raises(ValueError):
        noise.jitter([1e4, 1e8], [1e-12, 1e-12], 0.0)
    sources = flat_sources()
    sources.pump_duty = 1.5
    with pytest.raises(ValueError):
        noise.shaped(Loop(250e-6, 360e6), sources)
