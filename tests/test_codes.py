import numpy as np
import pytest

from donresi import codes


def test_ideal_code_truncates_and_clamps():
    lsb = 1.2 / 1024
    assert codes.ideal_code(0.6, 1.2) == 512
    assert codes.ideal_code(0.6 - 0.1 * lsb, 1.2) == 511
    assert codes.ideal_code(700 * lsb + 0.999 * lsb, 1.2) == 700
    assert codes.ideal_code(-0.05, 1.2) == 0
    assert codes.ideal_code(1.25, 1.2) == 1023
    # twice the reference halves the code
    assert codes.ideal_code(0.6, 2.4) == 256


def test_code_centre():
    assert codes.code_centre(512, 1.2) == pytest.approx(0.600586, abs=1e-6)


def square(time, starts, width, vdd=1.8):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = vdd
    return wave


def test_strobes_find_pulse_middles_and_skip_an_open_pulse():
    time = np.linspace(0, 10e-6, 10001)
    valid = square(time, [1e-6, 6e-6, 9.9e-6], 250e-9)
    middles = codes.strobes(time, valid, 0.9)
    assert middles == pytest.approx([1.125e-6, 6.125e-6], abs=2e-9)


def test_falling_edge_is_the_falling_one():
    time = np.linspace(0, 1e-6, 1001)
    wave = square(time, [200e-9], 300e-9)
    assert codes.falling_edges(time, wave, 0.9) == pytest.approx([500e-9], abs=2e-9)
    assert codes.falling_edges(time, 1.8 - wave, 0.9) == pytest.approx([200e-9], abs=2e-9)


def test_read_code_msb_first():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, 1.8 * int(bit)) for bit in format(597, "010b")]
    assert codes.read_code(time, bits, 0.5, 1.8) == 597
    assert codes.read_code(time, bits[::-1], 0.5, 1.8) == int(format(597, "010b")[::-1], 2)


def test_read_code_refuses_a_pin_between_levels():
    time = np.array([0.0, 1.0])
    bits = [np.zeros(2) for _ in range(10)]
    bits[3] = np.full(2, 0.9)
    with pytest.raises(codes.CodeError, match="data bit 6"):
        codes.read_code(time, bits, 0.5, 1.8)


def test_worst_error_removes_offset_and_keeps_sign():
    expected = [512, 100, 900, 1023]
    assert codes.worst_error([515, 103, 903, 1023], expected, 0) == (0, 3)
    assert codes.worst_error([515, 101, 906, 1023], expected, 0) == (3, 3)
    assert codes.worst_error([515, 99, 904, 1023], expected, 0) == (-4, 3)
    # the same two errors in the other order
    assert codes.worst_error([515, 107, 902, 1023], [512, 100, 900, 1023], 0) == (4, 3)
    assert codes.worst_error([515, 102, 907, 1023], [512, 100, 900, 1023], 0) == (4, 3)


def test_worst_error_checks_the_clamp_without_offset():
    assert codes.worst_error([510, 1020], [512, 1023], 0) == (-3, -2)
    assert codes.worst_error([510, 1023], [512, 1023], 0) == (0, -2)


def test_worst_error_needs_one_code_each():
    with pytest.raises(codes.CodeError):
        codes.worst_error([512, 100], [512, 100, 900], 0)


def test_worst_error_holds_code_zero_exactly():
    # an offset of +3 must not excuse a code 1 for an input below vss
    assert codes.worst_error([515, 1, 103], [512, 0, 100], 0) == (1, 3)
    assert codes.worst_error([515, 0, 101], [512, 0, 100], 0) == (-2, 3)
