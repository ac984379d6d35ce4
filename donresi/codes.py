"""Codes from the converter's pins, and the error figures of the conversion benches."""
import math

import numpy as np

BITS = 10
FULL_SCALE = 2 ** BITS


class CodeError(ValueError):
    pass


def lsb(vref):
    return vref / FULL_SCALE


def ideal_code(volts, vref):
    """Code of an ideal truncating converter, clamped to the output range."""
    code = math.floor(volts / lsb(vref))
    return min(max(code, 0), FULL_SCALE - 1)


def code_centre(code, vref):
    return (code + 0.5) * lsb(vref)


def strobes(time, signal, threshold):
    """Mid times of the high pulses of a strobe, whole pulses only."""
    high = signal > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    middles = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            middles.append(0.5 * (time[rise] + time[later[0]]))
    return middles


def falling_edges(time, signal, threshold):
    """Times at which a signal falls through the threshold, linearly interpolated."""
    above = signal > threshold
    edges = np.flatnonzero(above[:-1] & ~above[1:])
    times = []
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        times.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return times


def read_code(time, bits, at, vdd):
    """Code on the data pins at one instant; bits run from the MSB down.

    A pin between 30% and 70% of the supply is not a logic level, and is an error.
    """
    code = 0
    for index, wave in enumerate(bits):
        volts = float(np.interp(at, time, wave))
        if 0.3 * vdd < volts < 0.7 * vdd:
            raise CodeError(f"data bit {len(bits) - 1 - index} at {volts:.3f} V at t = {at:.4g} s")
        code = 2 * code + (volts >= 0.5 * vdd)
    return code


def worst_error(codes, expected, reference):
    """Worst code error after removing the offset seen at conversion `reference`.

    A conversion whose expected code is at either end of the range tests the clamp, so
    its code must match exactly, with no offset removed.
    Returns (worst error in LSB with its sign, offset in LSB).
    """
    if len(codes) != len(expected):
        raise CodeError(f"{len(codes)} codes for {len(expected)} conversions")
    offset = codes[reference] - expected[reference]
    worst = 0
    for index, (code, target) in enumerate(zip(codes, expected)):
        if index == reference:
            continue
        if target in (0, FULL_SCALE - 1):
            error = code - target
        else:
            error = code - target - offset
        if abs(error) > abs(worst):
            worst = error
    return worst, offset
