import math
from dataclasses import dataclass

import numpy as np

# Power in the two bins beside the signal, as a share of the signal's, above which the record
# counts as not coherent. A sine 0.01 cycles off its bin leaks about this much.
LEAKAGE = 1e-4


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Sndr:
    sndr_db: float
    enob: float
    signal_dbfs: float     # against a full-scale sine


def sndr(codes, cycles, bits=10):
    """SNDR of a record that holds exactly `cycles` periods of a sine.

    We use a rectangular window and take the mean out. The signal is the one bin at
    `cycles`, and every other bin up to Nyquist counts as noise and distortion. `cycles`
    must be prime to the record's length, so that every sample falls at its own phase.
    """
    codes = np.asarray(codes, dtype=float)
    points = codes.size
    if cycles != int(cycles):
        raise SpectrumError(f"{cycles} is not a whole number of cycles")
    cycles = int(cycles)
    if not 0 < cycles < points / 2:
        raise SpectrumError(f"{cycles} cycles in {points} points is not below Nyquist")
    if math.gcd(cycles, points) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {points} points")
    if codes.min() < 0 or codes.max() >= 2 ** bits:
        raise SpectrumError(f"codes outside 0..{2 ** bits - 1}")

    # mean-square power by bin, one-sided below Nyquist
    spectrum = np.fft.rfft(codes - codes.mean())
    power = np.abs(spectrum) ** 2 / points ** 2
    power[1:(points + 1) // 2] *= 2
    power[0] = 0.0

    largest = int(np.argmax(power))
    if largest != cycles:
        raise SpectrumError(f"largest bin is {largest}, not the signal bin {cycles}")
    signal = power[cycles]
    if power[cycles - 1:cycles + 2].sum() - signal > LEAKAGE * signal:
        raise SpectrumError(f"power beside bin {cycles}: the record is not coherent")
    noise = power.sum() - signal
    ratio = 10 * math.log10(signal / noise)
    full_scale = (2 ** bits / 2) ** 2 / 2
    return Sndr(sndr_db=ratio, enob=(ratio - 1.76) / 6.02,
                signal_dbfs=10 * math.log10(signal / full_scale))


def coherent_cycles(points, rate, frequency):
    """Largest prime number of cycles in `points` samples at `rate` at or below `frequency`."""
    if not 0 < frequency < rate / 2:
        raise SpectrumError(f"{frequency:g} Hz is not between 0 and Nyquist at {rate:g} S/s")

    # the margin keeps a frequency that sits right on a bin in that bin despite rounding
    for cycles in range(math.floor(frequency * points / rate + 1e-9), 1, -1):
        if is_prime(cycles) and math.gcd(cycles, points) == 1:
            return cycles
    raise SpectrumError(f"no prime number of cycles up to {frequency:g} Hz in {points} points")


def is_prime(number):
    return number > 1 and all(number % factor for factor in range(2, math.isqrt(number) + 1))
