import numpy as np
import pytest

from donresi.linearity import LinearityError, linearity

# Ramp points per LSB. They sit half a step off the planted edges, so each width is counted
# to 1/STEPS LSB, well inside the 0.01 LSB tolerance.
STEPS = 400


def transfer(widths):
    """Bottom edges in LSB of codes 1 to 1023, code 1 starting at 1 LSB.

    `widths` maps an inner code to its width in LSB, and every other code is 1 LSB wide.
    """
    width = np.ones(1024)
    for code, value in widths.items():
        width[code] = value
    return 1 + np.concatenate(([0.0], np.cumsum(width[1:-1])))


def ramp_codes(widths, start=-2.0, stop=1026.0, steps=STEPS):
    vin = start + (np.arange(round((stop - start) * steps)) + 0.5) / steps
    return np.searchsorted(transfer(widths), vin, side="right")


def test_ideal_ramp():
    result = linearity(ramp_codes({}))
    assert np.nanmax(np.abs(result.dnl)) < 1e-9
    assert np.nanmax(np.abs(result.inl)) < 1e-9
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[1023])
    assert result.missing == []


def test_planted_widths_and_missing_code():
    # the planted widths add up to the LSB they replace, so the mean width stays 1 LSB
    result = linearity(ramp_codes({100: 1.5, 101: 0.5, 300: 0.0, 301: 1.6, 302: 1.4}))
    expected = np.zeros(1024)
    expected[[100, 101, 300, 301, 302]] = [0.5, -0.5, -1.0, 0.6, 0.4]
    assert result.dnl[1:-1] == pytest.approx(expected[1:-1], abs=0.01)
    assert result.missing == [300]
    assert (result.worst_dnl, result.worst_dnl_code) == (pytest.approx(-1.0, abs=0.01), 300)

    # end-point INL at each code's top edge
    assert result.inl[[99, 100, 101, 299, 300, 301, 302]] == pytest.approx(
        [0, 0.5, 0, 0, -1.0, -0.4, 0], abs=0.01)
    assert (result.worst_inl, result.worst_inl_code) == (pytest.approx(-1.0, abs=0.01), 300)


@pytest.mark.parametrize("low, high", [(0.5, -0.7), (-0.7, 0.5), (-0.5, 0.7), (0.7, -0.5)])
def test_worst_keeps_its_sign_and_code(low, high):
    # DNL `low` at code 200 and `high` at code 600, and code 800 takes back their sum
    result = linearity(ramp_codes({200: 1 + low, 600: 1 + high, 800: 1 - low - high}))
    assert result.dnl[[200, 600, 800]] == pytest.approx([low, high, -low - high], abs=0.01)
    larger = max((low, 200), (high, 600), key=lambda pair: abs(pair[0]))
    assert result.worst_dnl == pytest.approx(larger[0], abs=0.01)
    assert result.worst_dnl_code == larger[1]

    # INL at `low` over codes 200 to 599, then at low + high up to 799
    assert result.worst_inl == pytest.approx(low, abs=0.01)
    assert result.worst_inl_code == 200
    assert result.inl[600] == pytest.approx(low + high, abs=0.01)
    assert result.missing == []


def test_overrange_is_left_out():
    # a long overrange at each end piles its hits on codes 0 and 1023 only
    result = linearity(ramp_codes({}, start=-300.0, stop=1400.0, steps=20))
    assert np.nanmax(np.abs(result.dnl)) < 1e-9


def test_too_few_hits():
    with pytest.raises(LinearityError, match="under 4"):
        linearity(ramp_codes({}, steps=3))


@pytest.mark.parametrize("start, stop, message", [
    (-2.0, 1000.0, "hits at code 0, 0 at code 1023"),
    (5.0, 1026.0, "both ends: 0 hits at code 0"),
])
def test_ramp_short_of_an_end(start, stop, message):
    with pytest.raises(LinearityError, match=message):
        linearity(ramp_codes({}, start=start, stop=stop, steps=20))


def test_codes_out_of_range():
    codes = ramp_codes({}, steps=20)
    with pytest.raises(LinearityError, match="outside"):
        linearity(np.append(codes, 1024))
    with pytest.raises(LinearityError, match="integers"):
        linearity(codes.astype(float))
