import pytest

from donresi.codes import code_centre
from donresi.levels import read_levels

ROOT_LEVELS = "tests/cases/convert_levels.txt"


def test_project_levels_follow_their_rules():
    conversions = read_levels(ROOT_LEVELS)
    levels = [c for c in conversions if c.role == "level"]
    assert len(levels) == 8
    steps = [abs(b.volts - a.volts) for a, b in zip(levels, levels[1:])]
    assert min(steps) >= 0.6
    assert max(steps) >= 1.0
    assert any(0.85 <= c.volts <= 1.1 for c in levels)
    assert any(64 <= c.code % 128 <= 127 for c in levels)
    assert any((c.code % 128 + 64) % 16 == 15 for c in levels)
    assert sum(min(c.code % 128, 128 - c.code % 128) <= 2 for c in levels) >= 2
    assert any(c.role == "clamp" and not 0 <= c.volts <= 1.2 for c in conversions)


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
