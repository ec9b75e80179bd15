# ---------------------------------------------------------------------------
# test_side_by_side.py: runs in threads on the free cores
# ---------------------------------------------------------------------------
import threading
import time

import pytest

from patiq_bench.spice import free_cores, side_by_side


def counted(cores, jobs=8, least=2, hold=0.05):
    """Results and the most jobs seen running at once."""
    lock = threading.Lock()
    seen = {"now": 0, "most": 0}

    def job(value):
        with lock:
            seen["now"] += 1
            seen["most"] = max(seen["most"], seen["now"])
        time.sleep(hold)
        with lock:
            seen["now"] -= 1
        return value * value

    results = side_by_side(job, range(jobs), least=least, cores=lambda: cores, pause=0.001)
    return results, seen["most"]


def test_results_keep_the_order_of_the_jobs():
    results, _ = counted(cores=4)
    assert results == [value * value for value in range(8)]


def test_no_free_core_keeps_the_least_count():
    _, most = counted(cores=0, least=2)
    assert most == 2
    _, most = counted(cores=0, least=3)
    assert most == 3


def test_free_cores_add_runs():
    _, most = counted(cores=6, least=2, hold=0.2)
    assert most > 2


def test_the_first_failure_is_raised_and_no_new_job_starts():
    started = []

    def job(value):
        started.append(value)
        if value in (1, 5):
            raise ValueError(f"job {value}")
        time.sleep(0.05)
        return value

    with pytest.raises(ValueError, match="job 1"):
        side_by_side(job, range(40), least=2, cores=lambda: 0, pause=0.001)
    assert len(started) < 40


def test_free_cores_reads_the_runnable_count(tmp_path, monkeypatch):
    monkeypatch.setattr("os.cpu_count", lambda: 8)
    loadavg = tmp_path / "loadavg"
    loadavg.write_text("3.10 2.00 1.00 4/612 12345\n")
    assert free_cores(loadavg) == 5
    loadavg.write_text("9.00 9.00 9.00 12/612 12345\n")
    assert free_cores(loadavg) == 0
    loadavg.write_text("garbled\n")
    assert free_cores(loadavg) == 0
    assert free_cores(tmp_path / "missing") == 0
