"""Model bench stimuli and the sampling-error fit it reads."""
import math

import pytest

from donresi import model
from donresi.codes import FULL_SCALE


def test_ramp_hits_every_code_evenly():
    levels = model.ramp(1.2)
    lsb = 1.2 / FULL_SCALE
    codes = [math.floor(level / lsb) for level in levels]
    inner = [codes.count(code) for code in (1, 300, 511, 512, 1022)]
    assert inner == [model.RAMP_HITS] * 5
    assert min(levels) < 0 and max(levels) > 1.2


def test_sine_without_fit_is_the_source():
    levels = model.sine(1.2, 2027)
    amplitude = 0.6 * 10 ** (model.SINE_DBFS / 20)
    assert levels[0] == pytest.approx(0.6)
    assert max(levels) == pytest.approx(0.6 + amplitude, abs=1e-6)
    assert min(levels) == pytest.approx(0.6 - amplitude, abs=1e-6)


def test_sine_carries_each_term_with_its_sign():
    lsb = 1.2 / FULL_SCALE
    plain = model.sine(1.2, 2027)

    # index 0 sits at 0.6 V on the steepest rising slope
    steepest = 0.6 * 10 ** (model.SINE_DBFS / 20) * 2 * math.pi * 2027 * 200e3 / 4096 * 1e-6
    delayed = model.sine(1.2, 2027, (0.0, -2.0, 0.0, 0.0, 0.0))
    assert delayed[0] - plain[0] == pytest.approx(-2.0 * steepest * lsb, rel=1e-9)
    shifted = model.sine(1.2, 2027, (0.5, 0.0, 0.0, 0.0, 0.0))
    assert shifted[5] - plain[5] == pytest.approx(0.5 * lsb, rel=1e-9)

    # the level term vanishes at the centre and changes sign across it
    bent = model.sine(1.2, 2027, (0.0, 0.0, 1.0, 0.0, 0.0))
    assert bent[0] == pytest.approx(plain[0], abs=1e-15)
    amplitude = 0.6 * 10 ** (model.SINE_DBFS / 20)
    for index in (1, 2, 3):
        phase = 2 * math.pi * 2027 * index / 4096
        level = 0.6 + amplitude * math.sin(phase)
        slope = amplitude * 2 * math.pi * 2027 * 200e3 / 4096 * math.cos(phase) * 1e-6
        assert bent[index] - plain[index] == pytest.approx(slope * (level - 0.6) * lsb, rel=1e-6)

    # slope squared and the level alone
    squared = model.sine(1.2, 2027, (0.0, 0.0, 0.0, 1.0, 0.0))
    assert squared[0] - plain[0] == pytest.approx(steepest ** 2 * lsb, rel=1e-9)
    droop = model.sine(1.2, 2027, (0.0, 0.0, 0.0, 0.0, -0.5))
    assert droop[7] - plain[7] == pytest.approx(-0.5 * (plain[7] - 0.6) * lsb, rel=1e-6)


def test_fit_file(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("# written by a test\n# corner a b c d e bound\n"
                    "tt -0.5 -7.25 0.125 0.25 -0.03 0.06\nff_hot 0 -7.5 0.5 0 0 0.12\n")
    assert model.sampling_error("tt", path) == (-0.5, -7.25, 0.125, 0.25, -0.03)
    assert model.sampling_error("ff_hot", path) == (0.0, -7.5, 0.5, 0.0, 0.0)
    with pytest.raises(model.ModelError, match="no fit for corner ss_cold"):
        model.sampling_error("ss_cold", path)


def test_fit_file_garbled_or_missing(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("tt -0.5 seven 0.125 0 0 0.06\n")
    with pytest.raises(model.ModelError, match="not a fit"):
        model.sampling_error("tt", path)
    with pytest.raises(model.ModelError, match="no sampling-error fit"):
        model.sampling_error("tt", tmp_path / "absent.txt")
