"""Offset bench post script: code and final residue of one conversion at the centre of code 512.

Run by signoff after benches/offset.sp as `python3 -m donresi.offset`.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import codes
from .waves import WaveError, read_wrdata

CODE = 512
VOLTS = 0.600586
WAVES = "offset.txt"
BEFORE_EDGE = 20e-9

DATA = [f"data{bit}" for bit in range(9, -1, -1)]
SAVED = ["v(vin_source)", "v(valid)", "v(xdut.sample)", "v(xdut.xcore.vtop)", "v(xdut.xcore.vhold)",
         *[f"v({pin})" for pin in DATA]]


def rising_edge(time, signal, threshold):
    """Time of the first rise through the threshold, linearly interpolated."""
    above = signal > threshold
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if not rises.size:
        raise codes.CodeError("no rising edge")
    index = rises[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def measure(waves, vdd, vref):
    """Returns (code, offset in mV, vtop - vhold at the last decision in mV)."""
    time = waves["time"]
    middles = codes.strobes(time, waves["v(valid)"], 0.5 * vdd)
    if len(middles) != 1:
        raise codes.CodeError(f"{len(middles)} valid strobes, expected one conversion")

    edges = codes.falling_edges(time, waves["v(xdut.sample)"], 0.5 * vdd)
    if len(edges) != 1:
        raise codes.CodeError(f"{len(edges)} sampling edges, expected one")
    applied = float(np.interp(edges[0], time, waves["v(vin_source)"]))
    if abs(applied - VOLTS) > 1e-6:
        raise codes.CodeError(f"input at the sampling edge is {applied} V, not {VOLTS} V")

    code = codes.read_code(time, [waves[f"v({pin})"] for pin in DATA], middles[0], vdd)

    # The preamp turns off on the edge that raises valid and kicks vtop and vhold unequally
    # by tens of mV. We read vtop - vhold 20 ns before that edge, at the comparator's input
    # for the last decision. The search leaves it within one step of the comparator's own
    # threshold whatever the input, so it adds nothing below an LSB to the offset and is
    # printed beside it.
    last_decision = rising_edge(time, waves["v(valid)"], 0.5 * vdd) - BEFORE_EDGE
    residue = float(np.interp(last_decision, time, waves["v(xdut.xcore.vtop)"])
                    - np.interp(last_decision, time, waves["v(xdut.xcore.vhold)"]))
    if not np.isfinite(residue):
        raise codes.CodeError("vtop - vhold is not a number")

    return code, (code - CODE) * codes.lsb(vref) * 1e3, residue * 1e3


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
        code, offset, residue = measure(waves, vdd, vref)
    except (WaveError, codes.CodeError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"offset_mv = {offset:.4f}")
    print(f"vtop_minus_vhold_mv = {residue:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
