import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from donresi import array_weights as weights

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "xschem" / "gen_cap_array.py"
BRIDGE_SIDE = weights.expected_sides()[("vx", "vtop")]


def units(text):
    """(top plate, bottom plate) of every unit, read from the labels beside each instance; every
    device is a 3 um unit except the bridge."""
    plates = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if "cap_mim_m3_1.sym" in line:
            side = BRIDGE_SIDE if "name=Cbridge_" in line else 3
            assert f"W={side} L={side} MF=1" in line
            top = re.search(r"lab=(\w+)", lines[index + 1]).group(1)
            bottom = re.search(r"lab=(\w+)", lines[index + 2]).group(1)
            plates.append((top, bottom))
    return Counter(plates)


def test_committed_schematic_is_the_generator_output(tmp_path):
    target = tmp_path / "cap_array.sch"
    subprocess.run([sys.executable, str(GENERATOR), str(target)], check=True)
    assert target.read_text() == (ROOT / "xschem" / "cap_array.sch").read_text()


def test_units_and_plates():
    count = units((ROOT / "xschem" / "cap_array.sch").read_text())
    assert count[("vtop", "bc3")] == 32
    assert count[("vtop", "bc2")] == 16
    assert count[("vtop", "bc1")] == 8
    assert count[("vtop", "bc0")] == 8
    assert [count[("vtop", f"bf{bit}")] for bit in (7, 6, 5, 4)] == [8, 4, 2, 1]
    assert [count[("vx", f"bf{bit}")] for bit in (3, 2, 1, 0)] == [8, 4, 2, 1]
    assert count[("vx", "vtop")] == 1
    assert count[("vhold", "vss")] == 32
    assert sum(count.values()) == 127
