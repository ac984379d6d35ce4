"""Gate-oxide stress of the input path: largest voltage across any gate oxide of its cells.

Run by signoff after benches/gate_stress.sp, as `python3 -m donresi.gate_stress`.
"""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waves import read_wrdata

CELLS = ("sample_gate", "coarse_switch", "reset_switch")
WAVES = "gate_stress.txt"
INPUT_RESISTANCE = 1e3
REFERENCE_RESISTANCE = 100.0
BOOTSTRAP_TOP = "xcore.xsample.ctop"

# Gate to bulk is counted only in accumulation (an NMOS gate below its bulk, a PMOS gate above
# its well), where the accumulated surface sits at the bulk's potential and the whole voltage
# lies across the oxide. Towards inversion the surface is pinned near the nearer diffusion's
# potential or depleted, so the oxide holds about the gate-source or gate-drain voltage, which
# are counted at every instant.
PAIRS = (("gate-source", "s"), ("gate-drain", "d"), ("gate-bulk", "b"))


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text, names):
    """Transistors of each named subcircuit, with its ports."""
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            current = tokens[1] if tokens[1] in names else None
            if current:
                found[current] = (tokens[2:], [])
        elif tokens[0] == ".ends":
            current = None
        elif current and tokens[0].startswith("x") and len(tokens) >= 6:
            model = tokens[5]
            for kind in ("nfet", "pfet"):
                if model.startswith(f"sky130_fd_pr__{kind}_"):
                    found[current][1].append(Device(tokens[0], kind, *tokens[1:5]))
    missing = [name for name in names if name not in found]
    if missing:
        raise StressError(f"no subcircuit {', '.join(missing)} in the netlist")
    empty = [name for name in names if not found[name][1]]
    if empty:
        raise StressError(f"no transistor in {', '.join(empty)}")
    return found


def deck_subckts(deck_text):
    """Subcircuits defined in the deck itself, with their ports and lines, and the top-level lines."""
    defined, top, current = {}, [], None
    for line in logical_lines(deck_text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            defined[current] = (tokens[2:], [])
        elif tokens[0] == ".ends":
            current = None
        elif current:
            defined[current][1].append(line)
        else:
            top.append(line)
    return defined, top


def instances(deck_text, subckts):
    """Devices of every instance of the cells, at any depth of the deck's own subcircuits,
    with their nets as saved vectors.

    An instance wired exactly like an earlier one of the same cell carries the same
    waveforms and is left out.
    """
    defined, top = deck_subckts(deck_text)
    devices, seen, repeats = [], set(), []

    def walk(lines, prefix, outside, depth):
        if depth > 8:
            raise StressError(f"subcircuits nest deeper than 8 levels at {prefix}")

        def net_name(net):
            return outside.get(net, f"{prefix}{net}" if net not in ("0", "gnd") else "0")

        for line in lines:
            tokens = line.split()
            if not tokens[0].startswith("x"):
                continue
            name, nets, cell = prefix + tokens[0], [net_name(n) for n in tokens[1:-1]], tokens[-1]
            if cell in subckts:
                ports, cell_devices = subckts[cell]
            elif cell in defined:
                ports = defined[cell][0]
            else:
                continue
            if len(nets) != len(ports):
                raise StressError(f"{name} has {len(nets)} nets, {cell} has {len(ports)} ports")
            mapped = dict(zip(ports, nets))
            if cell in defined:
                walk(defined[cell][1], f"{name}.", mapped, depth + 1)
                continue
            if (cell, tuple(nets)) in seen:
                repeats.append(name)
                continue
            seen.add((cell, tuple(nets)))

            def vector(net):
                net = mapped.get(net, f"{name}.{net}")
                return "0" if net == "0" else f"v({net})"

            for device in cell_devices:
                devices.append(Device(f"{name}.{device.name}", device.kind,
                                      *(vector(getattr(device, t)) for t in "dgsb")))

    walk(top, "", {}, 0)
    if not devices:
        raise StressError("the deck has no instance of " + ", ".join(subckts))
    return devices, repeats


def accumulation(device, gate, bulk):
    """Gate-to-bulk voltage in the accumulating direction, zero towards inversion."""
    return np.maximum(bulk - gate, 0.0) if device.kind == "nfet" else np.maximum(gate - bulk, 0.0)


def device_stress(device, waves, window):
    """Largest |V| of each terminal pair in the window: raw, and gate to bulk counted only in accumulation."""
    def volts(vector):
        return np.zeros(window.sum()) if vector == "0" else waves[vector][window]

    gate, drain, source, bulk = volts(device.g), volts(device.d), volts(device.s), volts(device.b)
    accumulated = accumulation(device, gate, bulk)
    terminals = {"s": source, "d": drain, "b": bulk}
    raw, counted = {}, {}
    for pair, terminal in PAIRS:
        across = np.abs(gate - terminals[terminal])
        raw[pair] = float(across.max())
        counted[pair] = float(accumulated.max()) if pair == "gate-bulk" else raw[pair]
    return raw, counted


def peak_time(devices, waves, window, found, counted):
    """Instant of a (volts, device, pair) result, counted or raw."""
    volts, name, pair = found
    device = next(d for d in devices if d.name == name)

    def trace(vector):
        return np.zeros(window.sum()) if vector == "0" else waves[vector][window]

    gate = trace(device.g)
    other = {"gate-source": device.s, "gate-drain": device.d, "gate-bulk": device.b}[pair]
    across = np.abs(gate - trace(other))
    if counted and pair == "gate-bulk":
        across = accumulation(device, gate, trace(device.b))
    return float(waves["time"][window][int(across.argmax())])


def worst(devices, waves, window):
    """(volts, device, pair) of the largest raw and counted oxide voltage."""
    raw_worst, counted_worst = (-1.0, "", ""), (-1.0, "", "")
    for device in devices:
        raw, counted = device_stress(device, waves, window)
        for pair, _ in PAIRS:
            if raw[pair] > raw_worst[0]:
                raw_worst = (raw[pair], device.name, pair)
            if counted[pair] > counted_worst[0]:
                counted_worst = (counted[pair], device.name, pair)
    return raw_worst, counted_worst


def crossings(time, signal, threshold):
    above = signal > threshold
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    falls = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    return time[rises], time[falls]


def case_name(volts, vdd):
    if abs(volts - vdd) < 1e-3:
        return "vdd"
    if abs(volts + 0.3) < 1e-3:
        return "below_vss"
    if abs(volts - 1.2) < 1e-3:
        return "1v2"
    raise StressError(f"input {volts} V at a sampling edge is none of 1.2 V, -0.3 V and vdd")


def windows(waves, vdd):
    """Each conversion, from its acquisition's start to the next one's (the first from the run's
    start, the last to its end), named by its input. A window so holds the conversion's own
    return to mid-scale and the reset that follows it."""
    time = waves["time"]
    rises, falls = crossings(time, waves["v(sample)"], 0.5 * vdd)
    found = {}
    for index, rise in enumerate(rises):
        later = falls[falls > rise]
        if not later.size:
            raise StressError(f"the acquisition from {rise:.4g} s has no sampling edge")
        edge = later[0]
        start = time[0] if index == 0 else rise
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        name = case_name(float(np.interp(edge, time, waves["v(vin_src)"])), vdd)
        if name in found:
            raise StressError(f"two acquisitions at {name}")
        found[name] = (edge, (time >= start) & ((time < end) if index + 1 < len(rises) else (time <= end)))
    missing = [name for name in ("1v2", "below_vss", "vdd") if name not in found]
    if missing:
        raise StressError(f"no acquisition at {', '.join(missing)}")
    return found


def pin_figures(name, waves, edge):
    """Pin voltage, current into vin and out of vref just before the sampling edge."""
    time = waves["time"]
    at = edge - 5e-9

    def value(vector):
        return float(np.interp(at, time, waves[vector]))

    probe = -value("i(vinsrc)")
    drop = (value("v(vin_src)") - value("v(vin)")) / INPUT_RESISTANCE
    if abs(probe - drop) > 1e-8 + 0.01 * abs(probe):
        raise StressError(f"input probe reads {probe:.4g} A, the 1 kOhm drop gives {drop:.4g} A")
    return {
        f"{name}_pin_v": value("v(vin)"),
        f"{name}_inject_ua": 1e6 * probe,
        f"{name}_vref_out_ua": 1e6 * (value("v(vref)") - value("v(vref_src)")) / REFERENCE_RESISTANCE,
        f"{name}_boost_top_v": float(waves[f"v({BOOTSTRAP_TOP})"][(time <= edge) & (time >= edge - 1.25e-6)].max()),
    }


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for needed in ("run.sp", "cells.spice", WAVES):
        if not (run_dir / needed).is_file():
            print(f"gate_stress: {run_dir / needed} is missing", file=sys.stderr)
            return 1

    subckts = read_subckts((run_dir / "cells.spice").read_text(), CELLS)
    devices, repeats = instances((run_dir / "run.sp").read_text(), subckts)
    vectors = sorted({v for d in devices for v in (d.d, d.g, d.s, d.b) if v != "0"})
    waves = read_wrdata(run_dir / WAVES, [*vectors, "v(sample)", "v(vin_src)", "v(vin)", "i(vinsrc)",
                                          "v(vref)", "v(vref_src)", f"v({BOOTSTRAP_TOP})"])

    print(f"gate_stress: {len(devices)} devices; {', '.join(repeats)} wired as earlier instances, left out")
    overall_raw, overall_counted = (-1.0, "", ""), (-1.0, "", "")
    for name, (edge, window) in windows(waves, vdd).items():
        raw, counted = worst(devices, waves, window)
        print(f"gate_stress_{name}_v = {counted[0]:.4f}")
        print(f"gate_stress_{name}_raw_v = {raw[0]:.4f}")
        at = 1e9 * (peak_time(devices, waves, window, counted, True) - edge)
        print(f"gate_stress {name}: counted {counted[0]:.3f} V {counted[2]} of {counted[1]} "
              f"{at:+.1f} ns from the sampling edge, raw {raw[0]:.3f} V {raw[2]} of {raw[1]}")
        for figure, value in pin_figures(name, waves, edge).items():
            print(f"{figure} = {value:.4f}")
        overall_raw = max(overall_raw, raw)
        overall_counted = max(overall_counted, counted)

    print(f"gate_stress worst: counted {overall_counted[0]:.3f} V {overall_counted[2]} of {overall_counted[1]}, "
          f"raw {overall_raw[0]:.3f} V {overall_raw[2]} of {overall_raw[1]}")
    print(f"gate_stress_raw_v = {overall_raw[0]:.4f}")
    print(f"gate_stress_v = {overall_counted[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
