import math

import numpy as np
import pytest

from donresi.spectrum import SpectrumError, coherent_cycles, sndr

VREF = 1.2
LSB = VREF / 1024
POINTS = 4096
RATE = 200e3
CYCLES = 2027                           # coherent_cycles(4096, 200e3, 99e3), asserted below
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)     # -0.5 dBFS, about 0.5664 V


def sine(cycles=CYCLES, points=POINTS, amplitude=AMPLITUDE):
    sample = np.arange(points)
    return VREF / 2 + amplitude * np.sin(2 * np.pi * cycles * sample / points + 0.3)


def quantise(vin):
    """Ideal truncating 10-bit converter, clamped."""
    return np.clip(np.floor(vin / LSB), 0, 1023).astype(int)


def textbook(amplitude, noise_rms=0.0):
    """10 log10((A^2 / 2) / (LSB^2 / 12 + noise^2)), 61.97 dB for A = 512 LSB."""
    return 10 * math.log10((amplitude ** 2 / 2) / (LSB ** 2 / 12 + noise_rms ** 2))


def test_coherent_cycles():
    assert coherent_cycles(POINTS, RATE, 99e3) == CYCLES
    assert CYCLES * RATE / POINTS == pytest.approx(98974.6, abs=0.1)

    # on a bin keeps it, just under it falls to the next prime down
    assert coherent_cycles(POINTS, RATE, CYCLES * RATE / POINTS) == CYCLES
    assert coherent_cycles(POINTS, RATE, CYCLES * RATE / POINTS - 1) == 2017

    # 5 is prime but divides 1000 points
    assert coherent_cycles(1000, 1e6, 5e3) == 3
    with pytest.raises(SpectrumError, match="Nyquist"):
        coherent_cycles(POINTS, RATE, 100e3)


def test_ideal_quantiser():
    assert textbook(512 * LSB) == pytest.approx(61.97, abs=0.01)
    expected = textbook(AMPLITUDE)          # 61.47 dB at -0.5 dBFS
    result = sndr(quantise(sine()), CYCLES)
    assert result.sndr_db == pytest.approx(expected, abs=0.2)
    assert result.enob == pytest.approx((expected - 1.76) / 6.02, abs=0.04)
    assert result.signal_dbfs == pytest.approx(-0.5, abs=0.01)


def test_other_length_prime_to_the_cycles():
    result = sndr(quantise(sine(cycles=1999, points=4000)), 1999)
    assert result.sndr_db == pytest.approx(textbook(AMPLITUDE), abs=0.2)


def test_white_noise_adds_its_power():
    # 1 mV rms against (0.338 mV)^2 of quantisation gives 51.58 dB, 9.89 dB below the clean
    # figure. Over 2047 bins the noise comes out within about 2% (0.1 dB), and the
    # tolerance is three times that.
    clean = sndr(quantise(sine()), CYCLES).sndr_db
    vin = sine() + np.random.default_rng(5).normal(0.0, 1e-3, POINTS)
    noisy = sndr(quantise(vin), CYCLES).sndr_db
    assert noisy == pytest.approx(textbook(AMPLITUDE, 1e-3), abs=0.3)
    drop = 10 * math.log10(1 + 12 * 1e-3 ** 2 / LSB ** 2)
    assert drop == pytest.approx(9.885, abs=0.001)
    assert clean - noisy == pytest.approx(drop, abs=0.3)


def test_cycles_sharing_a_factor_with_the_length():
    with pytest.raises(SpectrumError, match="share a factor"):
        sndr(quantise(sine()), CYCLES - 1)


def test_fraction_of_a_cycle():
    with pytest.raises(SpectrumError, match="whole number"):
        sndr(quantise(sine()), CYCLES + 0.5)


def test_wrong_coherent_frequency():
    with pytest.raises(SpectrumError, match="largest bin is 2027, not the signal bin 2029"):
        sndr(quantise(sine()), 2029)


@pytest.mark.parametrize("recorded, claimed", [(2011, 2027), (2027, 2011)])
def test_swapped_bins(recorded, claimed):
    with pytest.raises(SpectrumError, match=f"largest bin is {recorded}"):
        sndr(quantise(sine(cycles=recorded)), claimed)


def test_record_not_coherent():
    codes = quantise(sine(cycles=CYCLES + 0.3))
    with pytest.raises(SpectrumError, match="not coherent"):
        sndr(codes, CYCLES)


def test_signal_above_nyquist_and_bad_codes():
    with pytest.raises(SpectrumError, match="Nyquist"):
        sndr(quantise(sine()), POINTS - CYCLES)
    codes = quantise(sine())
    codes[7] = 1024
    with pytest.raises(SpectrumError, match="outside"):
        sndr(codes, CYCLES)
