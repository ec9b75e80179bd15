# ---------------------------------------------------------------------------
# test_loop.py: loop deck codes and device count
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from patiq_bench.blocks import core_codes
from patiq_bench.loop import count_mosfets

CASES = Path(__file__).parent / "cases"


def levels(lines, name):
    return {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith(f"v{name}")}


def test_band_code_sets_its_own_bits():
    found = levels(core_codes(1.2, band=4, tail=17, icp=4), "band")
    assert found == {"band[3]": 0, "band[2]": 1.2, "band[1]": 0, "band[0]": 0}


def test_tail_code_msb_and_lsb():
    found = levels(core_codes(1.2, band=0, tail=17, icp=4), "tail")
    assert found == {"tail[4]": 1.2, "tail[3]": 0, "tail[2]": 0, "tail[1]": 0, "tail[0]": 1.2}


def test_count_expands_hierarchy():
    assert count_mosfets([CASES / "loop_count.spice"]) == 7


def test_count_needs_the_top():
    with pytest.raises(ValueError):
        count_mosfets([CASES / "loop_count.spice"], top="nokit_core")


def test_count_follows_continuation_lines():
    assert count_mosfets([CASES / "loop_count.spice"], top="patiq_wide") == 3
