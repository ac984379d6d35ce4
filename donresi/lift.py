"""Lowest lift of the input NMOS gates above the input pin over the acquisitions."""
import math

import numpy as np


class LiftError(ValueError):
    pass


def _trace(name, values, length=None):
    if values is None:
        raise LiftError(f"no {name} trace")
    try:
        trace = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LiftError(f"the {name} trace is not a list of numbers") from None
    if trace.ndim != 1 or trace.size < 2:
        raise LiftError(f"the {name} trace needs at least two points in one row")
    if not np.all(np.isfinite(trace)):
        raise LiftError(f"the {name} trace holds a value that is not finite")
    if length is not None and trace.size != length:
        raise LiftError(f"the {name} trace has {trace.size} points, the time axis {length}")
    return trace


def lowest_lift(time, gate, pin, spans):
    """Lowest gate - pin in volts over every window (start, end) in seconds.

    Both ends of a window are interpolated, so a window needs no point of its own inside it.
    """
    time = _trace("time", time)
    if np.any(np.diff(time) <= 0):
        raise LiftError("the time axis does not rise at every point")
    gate = _trace("gate", gate, time.size)
    pin = _trace("pin", pin, time.size)
    if spans is None or not len(spans):
        raise LiftError("no acquisition windows")

    lift = gate - pin
    lowest = math.inf
    for number, window in enumerate(spans, start=1):
        try:
            start, end = (float(edge) for edge in window)
        except (TypeError, ValueError):
            raise LiftError(f"window {number} is not a pair of times") from None
        if not (math.isfinite(start) and math.isfinite(end)) or end <= start:
            raise LiftError(f"window {number} ({start:.4g} to {end:.4g} s) is empty")
        if start < time[0] or end > time[-1]:
            raise LiftError(f"window {number} ({start:.4g} to {end:.4g} s) leaves the run "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
        inside = (time > start) & (time < end)
        ends = np.interp([start, end], time, lift)
        lowest = min(lowest, float(ends.min()), float(lift[inside].min()) if inside.any() else math.inf)
    return lowest


def _crossings(time, signal, threshold, rising):
    above = signal > threshold
    steps = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    found = []
    for step in steps:
        before, after = signal[step], signal[step + 1]
        share = (threshold - before) / (after - before)
        found.append(float(time[step] + share * (time[step + 1] - time[step])))
    return found


def windows(time, boost, sample, threshold, settle):
    """Acquisition windows from each rise of `boost` plus `settle` to the next fall of `sample`."""
    time = _trace("time", time)
    boost = _trace("boost", boost, time.size)
    sample = _trace("sample", sample, time.size)

    falls = np.array(_crossings(time, sample, threshold, rising=False))
    found = []
    for rise in _crossings(time, boost, threshold, rising=True):
        later = falls[falls > rise]
        if later.size and later[0] > rise + settle:
            found.append((rise + settle, float(later[0])))
    if not found:
        raise LiftError("no rise of boost is followed by a sampling edge")
    return found
