import math

import numpy as np
import pytest

from donresi import sampling
from donresi.sampling import SamplingError

HEADER = "# Written by make sampling-error: sampling error bench, extracted array, other cells as schematics"
PHASES = range(0, 360, 30)
SLOPE = 2 * math.pi * 98974.6 * 0.6 * 1e-6     # V/us at the zero crossing
# a, b, c, d, e of error = a + b * slope + c * slope * x + d * slope^2 + e * x, x = level - 0.6 V
PLANTED = {"tt": (0.02, -6.5, 0.8, -0.1, -0.02),
           "ss_cold": (-0.01, -8.0, 1.5, -0.3, -0.03),
           "ff_hot": (0.0, -5.0, 0.0, 0.0, 0.0)}


def line(corner, phase, level, slope, error):
    # as signoff prints a run, five significant digits
    return (f"sampling_error {corner} phase={phase:.1f}: edge=1.751e-06, released=1.7515e-06, "
            f"held_quiet=-0.0033935..-0.0014638, sample_ns=0.475, level_v={level:.5g}, "
            f"slope_v_us={slope:.5g}, moved_mv=3.747, gain=0.51499, error_lsb={error:.5g}")


def record(planted=PLANTED, extra=lambda level, slope: 0.0):
    lines = [HEADER]
    for corner, (a, b, c, d, e) in planted.items():
        for phase in PHASES:
            level = 0.6 + 0.6 * math.sin(math.radians(phase))
            slope = SLOPE * math.cos(math.radians(phase))
            x = level - 0.6
            error = a + b * slope + c * slope * x + d * slope ** 2 + e * x + extra(level, slope)
            lines.append(line(corner, phase, level, slope, error))
    lines.append("Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, sample_gate; runs in build/signoff")
    lines.append("CPU time: 7000.00 s user, 20.00 s system, 3600.00 s wall")
    return "\n".join(lines) + "\n"


def test_planted_coefficients_come_back():
    header, points = sampling.parse(record())
    assert header == HEADER
    assert len(points) == 36
    for result in sampling.fit_corners(points):
        a, b, c, d, e = PLANTED[result.corner]
        assert result.points == 12
        assert result.a == pytest.approx(a, abs=3e-4)
        assert result.b == pytest.approx(b, abs=3e-4)
        assert result.c == pytest.approx(c, abs=3e-3)
        assert result.d == pytest.approx(d, abs=3e-3)
        assert result.e == pytest.approx(e, abs=3e-4)
        assert result.delay_ns == pytest.approx(-b * 1.171875, abs=1e-3)
        assert result.misfit < 1e-4

        # what the delay term leaves, with slope * x = 0.3 SLOPE sin(2 phase)
        def left(phase):
            angle = math.radians(phase)
            return (a + c * 0.3 * SLOPE * math.sin(2 * angle) + d * (SLOPE * math.cos(angle)) ** 2
                    + e * 0.6 * math.sin(angle))
        assert result.bound == pytest.approx(max(abs(left(phase)) for phase in PHASES), abs=2e-3)


def test_delay_of_a_late_sample():
    # 8 ns late, at 0.373 V/us, reads 2.98 mV, 2.55 LSB, low
    late = {"tt": (0.0, -8 / 1.171875, 0.0, 0.0, 0.0)}
    result = sampling.fit_corners(sampling.parse(record(late))[1], ["tt"])[0]
    assert result.delay_ns == pytest.approx(8.0, abs=1e-3)
    assert result.b * SLOPE == pytest.approx(-2.547, abs=1e-3)
    assert result.bound < 1e-4


def test_unfitted_term_shows_as_misfit():
    curved = sampling.parse(record(extra=lambda level, slope: 2.0 * slope * (level - 0.6) ** 2))[1]
    result = sampling.fit_corners(curved, ["tt"])[0]
    assert result.misfit > 0.02


def test_coefficient_file():
    planted = {"tt": (0.02, -6.5, 0.8, -0.1, -0.02), "ff_hot": (0.001, -5.0, 0.05, -0.05, -0.01)}
    header, points = sampling.parse(record(planted))
    fits = sampling.fit_corners(points, ["tt", "ff_hot"])
    text = sampling.coefficients(header, fits).splitlines()
    assert text[0].startswith("# Written by python3 -m donresi.sampling from the record written by "
                              "make sampling-error")
    rows = {row.split()[0]: [float(value) for value in row.split()[1:]] for row in text if row[0] != "#"}

    # tt carries every term, ff_hot's bound is under 0.05 LSB, so only b is left there
    assert rows["tt"] == pytest.approx([0.02, -6.5, 0.8, -0.1, -0.02, fits[0].bound], abs=3e-3)
    assert fits[1].bound < 0.05
    assert rows["ff_hot"] == pytest.approx([0.0, -5.0, 0.0, 0.0, 0.0, fits[1].bound], abs=3e-4)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "sampling_error.txt"
    path.write_text(record())
    output = tmp_path / "coefficients.txt"
    assert sampling.main([str(path), "--coefficients", str(output)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [row.split()[1] for row in printed] == ["tt", "ss_cold", "ff_hot"]
    assert "delay 7.617 ns" in printed[0]
    assert len(output.read_text().splitlines()) == 7

    # its own fit lines appended to the record read back the same
    path.write_text(path.read_text() + "\n".join(printed) + "\n")
    assert sampling.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == printed


def test_missing_record(tmp_path, capsys):
    assert sampling.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read the record" in capsys.readouterr().err
    with pytest.raises(SamplingError, match="cannot read"):
        sampling.read(tmp_path / "absent.txt")


GOOD = record()
FIRST = GOOD.splitlines()[1]


@pytest.mark.parametrize("old, new, message", [
    (HEADER + "\n", "", "does not start with '# Written by'"),
    ("error_lsb=", "error=", "no error_lsb"),
    ("level_v=0.6,", "level_v=0.6..0.61,", "level_v=0.6..0.61 is not one number"),
    ("slope_v_us=", "slope_v_us=O", "is not one number"),
    (FIRST, FIRST + "\n" + FIRST, "tt at phase 0 again"),
    (FIRST, "sampling_error tt phase=0.0: failed", "not a figure"),
    ("Not a sign-off.", "Traceback (most recent call last):", "not a record line"),
    (FIRST, "settling tt phase=0.0: error_lsb=0.1", "not a record line"),
    ("moved_mv=3.747", "moved_mv=0.2", "moved the plates by 0.2 mV only"),
])
def test_garbled_record(old, new, message):
    assert old in GOOD
    with pytest.raises(SamplingError, match=message):
        sampling.parse(GOOD.replace(old, new, 1))


def test_missing_corner_and_too_few_phases():
    points = sampling.parse(GOOD)[1]
    with pytest.raises(SamplingError, match="no runs at ss_cold"):
        sampling.fit_corners([point for point in points if point.corner != "ss_cold"])

    # zero crossings alone give no level terms to fit
    crossings = [point for point in points if point.corner == "tt" and point.phase in (0, 180)]
    with pytest.raises(SamplingError, match="do not pin down"):
        sampling.fit(crossings)
    with pytest.raises(SamplingError, match="no sampling_error runs"):
        sampling.parse(HEADER + "\n")


def test_one_corner_at_a_time():
    with pytest.raises(SamplingError, match="one corner at a time"):
        sampling.fit(sampling.parse(GOOD)[1])


def test_levels_and_slopes_of_the_phases():
    tt = [point for point in sampling.parse(GOOD)[1] if point.corner == "tt"]
    levels = np.array([point.level for point in tt])
    slopes = np.array([point.slope for point in tt])
    assert levels.min() == pytest.approx(0.0, abs=1e-6) and levels.max() == pytest.approx(1.2)
    assert slopes.min() < 0 < slopes.max()
    assert SLOPE == pytest.approx(0.37313, abs=1e-5)
