# ---------------------------------------------------------------------------
# test_lumped.py: fingers of the extracted divider grouped per device
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lumped  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "lumped_fingers.spice").read_text().splitlines()


def devices(lines):
    return [lumped.element(line) for line in lines if line and line[0] in "xX" and "sg13_lv" in line]


def test_fingers_group_with_their_areas():
    lines, counts = lumped.lump(CASE)
    assert counts == {"fingers": 4, "devices": 2, "dropped": 2}
    found = {tuple(terminals): params for _, terminals, _, params in devices(lines)}
    three = found[("a", "g", "vss", "vss")]
    assert three["m"] == "3"
    # X1 is drawn with source and drain the other way round
    assert lumped.number(three["ad"]) * 3 == pytest.approx(0.68e-12 * 3, rel=1e-5)
    assert lumped.number(three["as"]) * 3 == pytest.approx(0.38e-12 + 0.38e-12 + 0.68e-12, rel=1e-5)
    assert lumped.number(three["ps"]) * 3 == pytest.approx(2.38e-6 + 2.38e-6 + 4.68e-6, rel=1e-5)
    assert found[("b", "g", "vss", "vss")]["m"] == "1"


def test_capacitors_and_resistors_stay():
    lines, _ = lumped.lump(CASE)
    assert "Cw0 a b 1.5e-15" in lines
    assert any(line.startswith("X6 vdd a vss rppd") for line in lines)
    assert not any(line.startswith(("X4 ", "X5 ")) for line in lines)


def test_widths_do_not_mix():
    other = [line.replace("w=2u", "w=3u") if line.startswith("X2 ") else line for line in CASE]
    _, counts = lumped.lump(other)
    assert counts["devices"] == 3


@pytest.mark.parametrize("line", [
    "X9 a g vss vss sg13_lv_nmos ad=0.68q w=2u l=0.13u",
    "X9 a g vss sg13_lv_nmos w=2u l=0.13u",
    "X9 a g vss vss sg13_lv_nmos w=2u l=0.13u ng=2",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        lumped.lump(CASE[:-1] + [line, CASE[-1]])


def test_no_device_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a\n.ends empty\n")
    with pytest.raises(SystemExit):
        lumped.main(str(source), str(tmp_path / "out.spice"))
