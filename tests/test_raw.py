# ---------------------------------------------------------------------------
# test_raw.py: ngspice binary raw files, whole and still growing
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from patiq_bench.spice import SimulationError, last_time, read_raw


def write_raw(path, names, rows, flags="real", cut=0):
    header = ["Title: * test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.asarray(rows, "<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_vectors_by_name(tmp_path):
    raw = write_raw(tmp_path / "a.raw", ["time", "v(x1.m)", "i(vdd)"], [[0, 0.1, -1e-3], [1e-9, 0.7, -2e-3],
                                                                         [2e-9, 1.1, -3e-3]])
    vectors = read_raw(raw)
    assert list(vectors) == ["time", "v(x1.m)", "i(vdd)"]
    assert vectors["v(x1.m)"] == pytest.approx([0.1, 0.7, 1.1])
    assert vectors["i(vdd)"][2] == pytest.approx(-3e-3)


def test_record_cut_short_is_dropped(tmp_path):
    raw = write_raw(tmp_path / "b.raw", ["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9, 3]], cut=4)
    assert read_raw(raw)["time"][-1] == pytest.approx(1e-9, abs=0)
    assert last_time(raw) == pytest.approx(1e-9, abs=0)


def test_last_time_before_any_record(tmp_path):
    raw = write_raw(tmp_path / "c.raw", ["time", "v(a)"], [])
    assert last_time(raw) == 0.0
    assert last_time(tmp_path / "missing.raw") == 0.0


def test_garbled_files_fail(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(write_raw(tmp_path / "d.raw", ["time", "v(a)"], [[0, 1], [1, 2]], flags="complex"))
    text = tmp_path / "e.raw"
    text.write_text("Title: * test\nValues:\n0 0 1\n")
    with pytest.raises(SimulationError):
        read_raw(text)
    with pytest.raises(SimulationError):
        read_raw(write_raw(tmp_path / "f.raw", ["v(a)", "time"], [[0, 1], [1, 2]]))
    with pytest.raises(SimulationError):
        read_raw(write_raw(tmp_path / "g.raw", ["time", "v(a)"], [[0, 1], [1, float("nan")]]))
