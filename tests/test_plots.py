# ---------------------------------------------------------------------------
# test_plots.py: phase noise by source from a model run
# ---------------------------------------------------------------------------
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from patiq import noise
from patiq.loopgain import Loop
from patiq_bench import plots

CASES = Path(__file__).parent / "cases"
CARRIER = 4e9


def flat_sources(vco=-250.0, pump=1e-40, floor=-250.0, output=-250.0):
    offsets = np.array([1e3, 1e9])
    return noise.Sources(offsets, np.array([vco, vco]), offsets, np.array([pump, pump]), 0.05, floor, floor, output)


def quiet_loop(kvco=1e6):
    # a loop whose bandwidth lies decades below 10 kHz, so the oscillator's noise passes whole
    return Loop(1e-9, kvco, varactor_pole=400e6)


# ---- known answers ----
def test_output_floor_integrates_to_its_known_jitter():
    # 2 x 1e-15 rad^2/Hz over 10 kHz to 100 MHz: 2e-7 rad^2, 17.79 fs at 4 GHz
    found = plots.worst_spectra([(0, 0.5, quiet_loop())], flat_sources(output=-150.0), CARRIER)
    assert found["jitter"]["output"] == pytest.approx(17.79e-15, rel=0.01)
    assert found["jitter"]["total"] == pytest.approx(17.79e-15, rel=0.01)


def test_oscillator_noise_is_halved_at_the_output():
    # -150 dBc/Hz at 8 GHz is -156 dBc/Hz at 4 GHz: half the output floor's 17.79 fs
    found = plots.worst_spectra([(0, 0.5, quiet_loop())], flat_sources(vco=-150.0), CARRIER)
    assert found["jitter"]["vco"] == pytest.approx(8.90e-15, rel=0.01)
    assert noise.dbc_hz(found["terms"]["vco"][-1]) == pytest.approx(-156.02, abs=0.05)


def test_total_is_the_sum_of_the_sources():
    loop = Loop(250e-6, 400e6, varactor_pole=400e6)
    found = plots.worst_spectra([(0, 0.5, loop)], flat_sources(vco=-130.0, pump=1e-22, floor=-150.0, output=-150.0),
                                CARRIER)
    squares = sum(found["jitter"][name] ** 2 for name in plots.SOURCES)
    assert found["jitter"]["total"] == pytest.approx(math.sqrt(squares), rel=1e-3)
    assert np.allclose(found["terms"]["total"], sum(found["terms"][name] for name in plots.SOURCES))


@pytest.mark.parametrize("order", [1, -1])
def test_the_lock_point_of_most_jitter_is_drawn(order):
    loops = [(3, 0.40, Loop(250e-6, 200e6, varactor_pole=400e6)), (4, 0.35, Loop(250e-6, 450e6, varactor_pole=400e6))]
    found = plots.worst_spectra(loops[::order], flat_sources(pump=1e-21), CARRIER)
    assert (found["band"], found["vctrl"]) == (4, 0.35)


def test_no_lock_point_fails():
    with pytest.raises(ValueError):
        plots.worst_spectra([], flat_sources(), CARRIER)


# ---- the bench's printed figures ----
def found_figures(total=0.30, vco=0.10):
    return {"band": 4, "jitter": {"vco": vco * 1e-12, "total": total * 1e-12}}


def test_figures_that_match_the_run_pass():
    plots.check_jitter(found_figures(), {"jitter_band": 4, "jitter_ps": 0.3000, "jitter_vco_ps": 0.1000})


def test_a_term_off_by_two_fails():
    with pytest.raises(ValueError, match="vco"):
        plots.check_jitter(found_figures(vco=0.05), {"jitter_band": 4, "jitter_ps": 0.3, "jitter_vco_ps": 0.1})


def test_another_band_or_a_missing_term_fails():
    with pytest.raises(ValueError, match="band"):
        plots.check_jitter(found_figures(), {"jitter_band": 5, "jitter_ps": 0.3, "jitter_vco_ps": 0.1})
    with pytest.raises(ValueError, match="jitter_vco_ps"):
        plots.check_jitter(found_figures(), {"jitter_band": 4, "jitter_ps": 0.3})


# ---- reading a run ----
MODEL_LOG = """* band  4 tail code 15 icp code 7: vctrl 0.350..0.411 V
lock_band = 5
icp_code = 7
varactor_c_pf = 1.0000
jitter_ps = 0.5
jitter_band = 4
"""

VCO_LOG = """      offset total_dBc
       1e+04     -60.0
       1e+06    -110.0
       1e+08    -150.0
pn_1mhz_dbc = -110.0
"""


def run_folder(tmp_path):
    model = tmp_path / "spec" / "model" / "typical"
    vco = tmp_path / "spec" / "vco_pn" / "typical"
    model.mkdir(parents=True)
    vco.mkdir(parents=True)
    shutil.copy(CASES / "fit_typical.json", model / "fit.json")
    (model / "command.log").write_text(MODEL_LOG)
    np.savetxt(model / "model_pump_noise.dat", np.column_stack([[1e3, 1e6, 1e9], [1e-11, 1e-11, 1e-11]]))
    (vco / "command.log").write_text(VCO_LOG)
    return tmp_path


def test_a_run_gives_the_model_loops_and_sources(tmp_path):
    loops, sources, carrier, logged = plots.noise_run(run_folder(tmp_path))
    fit = json.loads((CASES / "fit_typical.json").read_text())
    assert carrier == pytest.approx(4e9)
    assert logged["jitter_band"] == 4
    assert [loop.c2 for _, _, loop in loops] == pytest.approx([fit["filter_c2_f"] - 1e-12] * len(loops))
    assert [loop.varactor_c for _, _, loop in loops] == pytest.approx([1e-12] * len(loops))
    assert sources.pump_a2_hz == pytest.approx([1e-22] * 3)
    assert sources.pump_duty == pytest.approx(fit["pfd_reset_s"] * 250e6)
    assert list(sources.vco_dbc_hz) == [-60.0, -110.0, -150.0]


@pytest.mark.parametrize("spoil", ["fit", "log", "varactor", "band", "pump", "vco"])
def test_a_run_with_a_missing_or_garbled_input_fails(tmp_path, spoil):
    folder = run_folder(tmp_path)
    model = folder / "spec" / "model" / "typical"
    if spoil == "fit":
        (model / "fit.json").write_text('{"corner": "typical", "garbled"\n')
    elif spoil == "log":
        (model / "command.log").unlink()
    elif spoil == "varactor":
        (model / "command.log").write_text(MODEL_LOG.replace("varactor_c_pf = 1.0000\n", ""))
    elif spoil == "band":
        (model / "command.log").write_text(MODEL_LOG.replace("lock_band = 5\n", ""))
    elif spoil == "pump":
        (model / "model_pump_noise.dat").write_text("1e3 1e-11\n1e6 nan\n")
    else:
        (folder / "spec" / "vco_pn" / "typical" / "command.log").write_text(VCO_LOG.replace("-110.0", "nokit"))
    with pytest.raises(ValueError):
        plots.noise_run(folder)


def test_a_run_whose_jitter_differs_draws_no_plot(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(ValueError):
        plots.noise_plot(folder, tmp_path / "noise.png")
    assert not (tmp_path / "noise.png").exists()
