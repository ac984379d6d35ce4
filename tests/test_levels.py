import pytest

from donresi.codes import code_centre
from donresi.levels import read_levels

ROOT_LEVELS = "tests/cases/convert_levels.txt"
OVERRANGE_LEVELS = "tests/cases/overrange_levels.txt"


def test_project_levels_follow_their_rules():
    conversions = read_levels(ROOT_LEVELS, 1.2, 1.8)
    levels = [c for c in conversions if c.role == "level"]
    assert len(levels) == 8
    steps = [abs(b.volts - a.volts) for a, b in zip(levels, levels[1:])]
    assert min(steps) >= 0.6
    assert max(steps) >= 1.0
    assert any(0.85 <= c.volts <= 1.1 for c in levels)
    assert any(64 <= c.code % 128 <= 127 for c in levels)
    assert any((c.code % 128 + 64) % 16 == 15 for c in levels)
    assert sum(min(c.code % 128, 128 - c.code % 128) <= 2 for c in levels) >= 2
    assert not any(c.role in ("clamp", "wakeup") for c in conversions)


def test_off_centre_level_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(f"midscale 512 {code_centre(512, 1.2):.6f} x\nlevel 100 0.1175 off centre\n")
    with pytest.raises(ValueError, match="not the centre of code 100"):
        read_levels(path)


def test_unknown_role_fails(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("middle 512 0.600586\n")
    with pytest.raises(ValueError, match="role code input_v"):
        read_levels(path)


def write(tmp_path, *lines):
    path = tmp_path / "levels.txt"
    path.write_text("midscale 512 0.600586 reference\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_project_clamps_reach_below_vss_and_the_supply():
    conversions = read_levels(OVERRANGE_LEVELS, 1.2, 1.62)
    clamps = [index for index, c in enumerate(conversions) if c.role == "clamp"]
    assert any(conversions[index].volts <= -0.3 for index in clamps)
    assert any(conversions[index].source == "vdd" and conversions[index].volts == 1.62 for index in clamps)
    # each clamp is followed by a conversion judged against its own code
    assert all(conversions[index + 1].role == "level" for index in clamps)


def test_supply_input_takes_the_corner_supply(tmp_path):
    path = write(tmp_path, "clamp 1023 vdd at the supply", "clamp 1023 1.25 above full scale")
    low, high = read_levels(path, 1.2, 1.62), read_levels(path, 1.2, 1.98)
    assert [c.volts for c in low] == pytest.approx([0.600586, 1.62, 1.25])
    assert [c.volts for c in high] == pytest.approx([0.600586, 1.98, 1.25])
    assert [c.label for c in high] == ["midscale_512", "clamp_vdd_1023", "clamp_1023"]


def test_supply_input_without_a_supply_fails(tmp_path):
    with pytest.raises(ValueError, match="levels.txt:2: an input of 'vdd' needs"):
        read_levels(write(tmp_path, "clamp 1023 vdd"))


def test_input_below_vss_reads_as_code_zero(tmp_path):
    conversions = read_levels(write(tmp_path, "clamp 0 -0.300000 below vss"))
    assert conversions[1].volts == pytest.approx(-0.3)
    assert conversions[1].label == "clamp_0"


def test_clamp_with_the_wrong_end_code_fails(tmp_path):
    with pytest.raises(ValueError, match="-0.3 V gives code 0, not 1023"):
        read_levels(write(tmp_path, "clamp 1023 -0.3"))
    with pytest.raises(ValueError, match="gives code 1023, not 0"):
        read_levels(write(tmp_path, "clamp 0 vdd"), 1.2, 1.8)


def test_clamp_inside_the_range_fails(tmp_path):
    with pytest.raises(ValueError, match="must lie outside 0 to 1.2 V"):
        read_levels(write(tmp_path, "clamp 0 0.0005"))


@pytest.mark.parametrize("line", ["clamp 0 -0.3x", "clamp 1023 vdd2", "clamp 1023 VDD", "clamp 0 nan",
                                  "level 1O0 0.117773", "level 2048 2.400586", "clamp 0"])
def test_garbled_line_fails_with_its_number(tmp_path, line):
    with pytest.raises(ValueError, match="levels.txt:2: "):
        read_levels(write(tmp_path, line), 1.2, 1.8)


def test_two_conversions_with_one_name_fail(tmp_path):
    with pytest.raises(ValueError, match="print as clamp_1023"):
        read_levels(write(tmp_path, "clamp 1023 1.25", "clamp 1023 1.3"))
