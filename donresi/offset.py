"""Offset bench post script: the offset to a quarter LSB from four conversions around the centre of code 512.

Run by signoff after benches/offset.sp as `python3 -m donresi.offset`.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import codes
from .waves import WaveError, read_wrdata

CODE = 512
# A quarter LSB apart, so the mean code finds where the transition lies inside the LSB. For a
# converter that is linear over one LSB the estimate is within 1/8 LSB of its offset. Near a
# transition the previous conversion can tip a code by one (codes 512, 511, 512, 512 were
# seen), so the codes need not rise with the input, and their mean still counts.
STEPS_LSB = (-0.375, -0.125, 0.125, 0.375)
VOLTS = (0.600146484, 0.600439453, 0.600732422, 0.601025391)
WAVES = "offset.txt"
BEFORE_EDGE = 20e-9

DATA = [f"data{bit}" for bit in range(9, -1, -1)]
SAVED = ["v(vin_source)", "v(valid)", "v(xdut.sample)", "v(xdut.xcore.vtop)", "v(xdut.xcore.vhold)",
         *[f"v({pin})" for pin in DATA]]


def rising_edges(time, signal, threshold):
    """Times of every rise through the threshold, linearly interpolated."""
    above = signal > threshold
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if not rises.size:
        raise codes.CodeError("no rising edge")
    return [time[index] + (threshold - signal[index]) * (time[index + 1] - time[index])
            / (signal[index + 1] - signal[index]) for index in rises]


def estimate(found):
    """Offset in LSB from the codes at the STEPS_LSB inputs: the mean code less the mean input."""
    if len(found) != len(STEPS_LSB):
        raise codes.CodeError(f"{len(found)} codes for {len(STEPS_LSB)} inputs")
    return float(np.mean(found)) - CODE - float(np.mean(STEPS_LSB))


def measure(waves, vdd, vref):
    """Returns (codes, offset in mV, vtop - vhold at each conversion's last decision in mV)."""
    time = waves["time"]
    middles = codes.strobes(time, waves["v(valid)"], 0.5 * vdd)
    if len(middles) != len(VOLTS):
        raise codes.CodeError(f"{len(middles)} valid strobes, expected {len(VOLTS)} conversions")

    edges = codes.falling_edges(time, waves["v(xdut.sample)"], 0.5 * vdd)
    if len(edges) != len(VOLTS):
        raise codes.CodeError(f"{len(edges)} sampling edges, expected {len(VOLTS)}")
    for edge, volts in zip(edges, VOLTS):
        applied = float(np.interp(edge, time, waves["v(vin_source)"]))
        if abs(applied - volts) > 1e-6:
            raise codes.CodeError(f"input at the sampling edge {edge:.4g} s is {applied} V, not {volts} V")

    bits = [waves[f"v({pin})"] for pin in DATA]
    found = [codes.read_code(time, bits, middle, vdd) for middle in middles]

    # The preamp turns off on the edge that raises valid and kicks vtop and vhold unequally
    # by tens of mV. We read vtop - vhold 20 ns before that edge, at the comparator's input
    # for the last decision, and print it so that samples differ even where codes agree.
    residues = []
    for rise in rising_edges(time, waves["v(valid)"], 0.5 * vdd):
        at = rise - BEFORE_EDGE
        residue = float(np.interp(at, time, waves["v(xdut.xcore.vtop)"])
                        - np.interp(at, time, waves["v(xdut.xcore.vhold)"]))
        if not np.isfinite(residue):
            raise codes.CodeError("vtop - vhold is not a number")
        residues.append(1e3 * residue)

    return found, estimate(found) * codes.lsb(vref) * 1e3, residues


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"offset: {missing} is not set", file=sys.stderr)
        return 2
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))

    try:
        waves = read_wrdata(run_dir / WAVES, SAVED)
        found, offset, residues = measure(waves, vdd, vref)
    except (WaveError, codes.CodeError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    for index, (code, residue) in enumerate(zip(found, residues)):
        print(f"code_{index} = {code}")
        print(f"vtop_minus_vhold_{index}_mv = {residue:.4f}")
    print(f"offset_mv = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
