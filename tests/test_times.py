# ---------------------------------------------------------------------------
# test_times.py: wall and CPU table of a signoff run
# ---------------------------------------------------------------------------
import os
import subprocess

import pytest

from patiq_bench import times
from patiq_bench.spice import wait_timed


def folder(root, name, start, end, runs=None):
    path = root / name
    path.mkdir(parents=True)
    mark = path / "command.log.cmd"
    mark.write_text("cd here && run\n")
    log = path / "command.log"
    log.write_text("done\n")
    os.utime(mark, (start, start))
    os.utime(log, (end, end))
    if runs is not None:
        table = path / "runs.csv"
        table.write_text(runs)
        os.utime(table, (start + 1, start + 1))
    return path


def test_a_command_bench_sums_its_runs(tmp_path):
    folder(tmp_path, "spec/model/typical", 1000, 1600, "run,wall_s,cpu_s\na,100,90\nb,300,270\n")
    (entry,) = times.run_times(tmp_path)
    assert entry.label == "spec/model/typical"
    assert entry.wall == pytest.approx(600)
    assert entry.cpu == pytest.approx(360)
    assert entry.measured


def test_a_deck_bench_takes_its_wall_time(tmp_path):
    folder(tmp_path, "spec/pfd/slow", 1000, 1120)
    (entry,) = times.run_times(tmp_path)
    assert entry.cpu == pytest.approx(120) and not entry.measured


def test_the_table_puts_the_slowest_first_in_either_order(tmp_path):
    for names in (("a", "b"), ("b", "a")):
        root = tmp_path / "".join(names)
        folder(root, names[0], 0, 60)
        folder(root, names[1], 0, 600)
        lines = times.table(times.run_times(root))
        assert lines[1].split()[0] == max(names, key=lambda name: 600 if name == names[1] else 60)
        assert lines[-1].split()[-2:] == ["11.0", "11.0"]


def test_a_garbled_run_list_fails(tmp_path):
    folder(tmp_path, "spec/vco/fast", 0, 10, "run,wall_s,cpu_s\na,1,many\n")
    with pytest.raises(ValueError):
        times.run_times(tmp_path)


def test_a_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        times.run_times(tmp_path / "nothing")
    with pytest.raises(ValueError):
        times.run_times(tmp_path)
    assert times.main([str(tmp_path)]) == 1


def test_a_child_is_timed_and_a_late_one_killed():
    busy = subprocess.Popen(["python3", "-c", "sum(range(3 * 10 ** 7))"])
    code, cpu = wait_timed(busy)
    assert code == 0 and 0.05 < cpu < 30
    slow = subprocess.Popen(["sleep", "30"])
    with pytest.raises(subprocess.TimeoutExpired):
        wait_timed(slow, 0.2)
