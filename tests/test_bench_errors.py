# ---------------------------------------------------------------------------
# test_bench_errors.py: benches that cannot run say so in one line
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICE_BENCHES = ("technique", "tuning", "vco_pn", "pump", "model", "loop")


def bench(name, environment, *arguments):
    # only the project's paths and the caller's PATH: no SIGNOFF_* reaches the bench
    base = {"PATH": os.environ["PATH"], "HOME": os.environ.get("HOME", "/tmp"),
            "PYTHONPATH": os.pathsep.join([str(ROOT / "model"), str(ROOT / "bench")])}
    return subprocess.run([sys.executable, "-m", f"patiq_bench.{name}", *arguments], cwd=ROOT,
                          env=base | environment, capture_output=True, text=True, timeout=120)


def one_line(done):
    lines = done.stderr.strip().splitlines()
    return len(lines) == 1 and "Traceback" not in done.stderr


def corner(tmp_path, netlist_text="* empty\n"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(netlist_text)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "typical"}


@pytest.mark.parametrize("name", SPICE_BENCHES)
def test_missing_environment_is_one_line(name):
    done = bench(name, {})
    assert done.returncode != 0
    assert one_line(done), done.stderr
    assert "SIGNOFF_HEADER" in done.stderr


@pytest.mark.parametrize("name", SPICE_BENCHES)
def test_missing_ngspice_is_one_line(name, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    done = bench(name, corner(tmp_path) | {"PATH": str(empty)})
    assert done.returncode != 0
    assert one_line(done), done.stderr
    assert "ngspice" in done.stderr


def test_netlist_without_the_oscillator_is_one_line(tmp_path):
    done = bench("technique", corner(tmp_path, ".subckt nokit_cell a b\n.ends\n"))
    assert done.returncode != 0
    assert one_line(done), done.stderr
    assert "vco" in done.stderr


def test_garbled_fits_fail_the_logic_bench(tmp_path):
    fits = tmp_path / "typical.json"
    fits.write_text('{"corner": "typical", "garbled"\n')
    done = bench("logic", {}, "--folder", str(tmp_path / "run"), "--fits", str(fits))
    assert done.returncode != 0
    assert one_line(done), done.stderr
    assert "typical.json" in done.stderr
    assert "failures" not in done.stdout


def test_a_fits_file_that_is_missing_fails_the_logic_bench(tmp_path):
    done = bench("logic", {}, "--folder", str(tmp_path / "run"), "--fits", str(tmp_path / "none.json"))
    assert done.returncode != 0
    assert one_line(done), done.stderr


def test_garbled_lock_data_fail_the_plot(tmp_path):
    (tmp_path / "phase_error.dat").write_text("# ref_edge_s error_s\n1e-9 nokit\n")
    (tmp_path / "loop_vctrl.dat").write_text("# time_s vctrl_v\n0 0.5\n1e-9 0.5\n")
    done = bench("plots", {}, "lock", str(tmp_path), str(tmp_path / "lock.png"))
    assert done.returncode != 0
    assert one_line(done), done.stderr
    assert not (tmp_path / "lock.png").exists()


def test_a_run_without_lock_data_fails_the_plot(tmp_path):
    done = bench("plots", {}, "lock", str(tmp_path), str(tmp_path / "lock.png"))
    assert done.returncode != 0
    assert one_line(done), done.stderr
