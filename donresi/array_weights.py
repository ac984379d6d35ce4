"""Bit weights of the extracted array, as the charge each bottom net moves onto a held vtop.

One LSB is the charge of the 64 input-carrying coarse units (bc3, bc2, bc1 and the terminator on
bc0) over 1024, with vx floating, and a bit's error is its charge in LSB less its ideal weight.
"""
import importlib.util
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "xschem" / "gen_cap_array.py"

# bit: ideal weight in LSB
BITS = {"bc3": 512, "bc2": 256, "bc1": 128,
        "bf7": 128, "bf6": 64, "bf5": 32, "bf4": 16, "bf3": 8, "bf2": 4, "bf1": 2, "bf0": 1}
TERMINATOR = "bc0"
COARSE = ["bc3", "bc2", "bc1", TERMINATOR]
BOTTOMS = [*BITS, TERMINATOR]
# nets that move while vhold holds the comparator's reference
DAC_NETS = [*BOTTOMS, "vx"]
MIM = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY = 1e6
UNIT_SIDE = 3.0
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class ArrayError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise ArrayError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix.startswith("meg"):
        return value * 1e6
    return value * SUFFIXES.get(suffix[:1], 1.0) if suffix else value


def subcircuit(text, name="cap_array"):
    """(ports, element lines) of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise ArrayError(f"no subcircuit {name} in the netlist")


def capacitances(body):
    """Wiring capacitance between each pair of nets, in F, from the C elements."""
    pairs = Counter()
    for words in body:
        if words[0][0].lower() == "c":
            a, b = words[1].lower(), words[2].lower()
            if a != b:
                pairs[frozenset((a, b))] += spice_number(words[3])
    return pairs


def mim_units(body, sides=None):
    """(top, bottom) of every MIM device whose plates differ, after checking each is one device of
    its side: 3 um, or the side that sides gives for its plates (the bridge)."""
    sides = sides or {}
    units = Counter()
    for words in body:
        if words[0][0].lower() != "x" or MIM not in (word.lower() for word in words):
            continue
        nodes = (words[1].lower(), words[2].lower())
        values = {key.lower(): value for key, value in
                  (word.split("=", 1) for word in words if "=" in word)}
        if spice_number(values.get("m", "1")) != 1 or spice_number(values.get("mf", "1")) != 1:
            raise ArrayError(f"{words[0]} is a multiple device ({' '.join(words)})")
        side = sides.get(nodes, UNIT_SIDE)
        if not all(math.isclose(spice_number(values[key]), side, abs_tol=1e-6) for key in ("w", "l")):
            raise ArrayError(f"{words[0]} is not a {side} x {side} um plate ({' '.join(words)})")
        if nodes[0] != nodes[1]:
            units[nodes] += 1
    return units


def generator():
    spec = importlib.util.spec_from_file_location("gen_cap_array", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def expected_units():
    """(top, bottom) counts as the schematic generator types them out."""
    wanted = Counter()
    for _, units, top, bottom in generator().GROUPS:
        wanted[(top, bottom)] += units
    return wanted


def expected_sides():
    """Side in um of every (top, bottom) group that is not drawn as 3 um units."""
    module = generator()
    return {(top, bottom): module.SIDES[prefix]
            for prefix, _, top, bottom in module.GROUPS if prefix in module.SIDES}


def check_units(found, wanted):
    if found != wanted:
        missing = {key: wanted[key] - found[key] for key in wanted if found[key] != wanted[key]}
        extra = {key: found[key] for key in found if key not in wanted}
        raise ArrayError(f"extracted units differ from the schematic: {missing or ''} {extra or ''}".strip())


def couplings(pairs, units):
    """Figures of the wiring rules in fF: unratioed vtop to each bottom net, vhold to each DAC net,
    and vx to vtop beyond the bridge's own fringe."""
    def between(a, b):
        return pairs[frozenset((a, b))] * 1e15

    on_vtop = {bottom: count for (top, bottom), count in units.items() if top == "vtop"}
    on_vx = {bottom: count for (top, bottom), count in units.items() if top == "vx" and bottom != "vtop"}
    vtop_units = sum(on_vtop.values())
    vx_units = sum(on_vx.values())
    if not vtop_units or not vx_units:
        raise ArrayError("no units on vtop or vx")

    # Every unit's top plate sees its own bottom plate's rim. The mean of that fringe over the
    # units of one top plate is the ratioed part; the rest moves bit weights.
    fringe_vtop = sum(between("vtop", bottom) for bottom in on_vtop) / vtop_units
    fringe_vx = sum(between("vx", bottom) for bottom in on_vx) / vx_units
    figures = {"fringe_vtop_ff": fringe_vtop, "fringe_vx_ff": fringe_vx}
    for bottom in BOTTOMS:
        figures[f"vtop_{bottom}_ff"] = between("vtop", bottom)
    for bottom in BOTTOMS:
        figures[f"vtop_{bottom}_unratioed_ff"] = between("vtop", bottom) - on_vtop.get(bottom, 0) * fringe_vtop
    for net in DAC_NETS:
        figures[f"vhold_{net}_ff"] = between("vhold", net)
    bridges = units.get(("vx", "vtop"), 0)
    figures["vx_vtop_beyond_bridge_ff"] = between("vx", "vtop") - bridges * fringe_vx
    figures["vtop_unratioed_worst_ff"] = max(abs(figures[f"vtop_{bottom}_unratioed_ff"]) for bottom in BOTTOMS)
    figures["vhold_dac_worst_ff"] = max(abs(figures[f"vhold_{net}_ff"]) for net in DAC_NETS)
    return figures


def fine_steps(errors):
    """Step error in LSB at every fine code where the fine bits carry, from each bit's error.

    Going from code - 1 to code clears the bits below code's lowest set bit and sets that bit, so
    the ideal weights cancel and the step's error is what the bit errors leave."""
    fine = [f"bf{bit}" for bit in range(8)]
    missing = [bit for bit in fine if bit not in errors]
    if missing:
        raise ArrayError(f"no error for {', '.join(missing)}")
    try:
        values = {bit: float(errors[bit]) for bit in fine}
    except (TypeError, ValueError):
        values = {}
    if len(values) != len(fine) or not all(map(math.isfinite, values.values())):
        raise ArrayError(f"a fine bit's error is not a number: {errors}")

    def weight(code):
        return sum(values[f"bf{bit}"] for bit in range(8) if code >> bit & 1)

    return {code: weight(code) - weight(code - 1) for code in range(2, 256, 2)}


def worst_step(steps):
    """(code, step) of the largest step error; the lowest such code on a tie."""
    if not steps:
        raise ArrayError("no fine transitions")
    code = max(steps, key=lambda code: (abs(steps[code]), -code))
    return code, steps[code]


def totals(pairs, ports):
    """Each port's total wiring capacitance and vx's to ground, in fF."""
    figures = {}
    for port in ("vtop", "vx", "vhold"):
        figures[f"{port}_wiring_ff"] = sum(value for pair, value in pairs.items() if port in pair) * 1e15
    figures["vx_vss_ff"] = pairs[frozenset(("vx", "vss"))] * 1e15
    figures["vhold_vtop_ff"] = pairs[frozenset(("vhold", "vtop"))] * 1e15
    return figures


def deck(header, netlist, ports):
    """AC deck: vtop and vhold held at 0 V, vx floating, each bottom net driven by 1 V in turn."""
    sources = []
    for port in ports:
        if port == "vx":
            # A DC path only, about 10^7 times vx's impedance at 1 MHz.
            sources.append("rvx vx 0 1e13")
        else:
            sources.append(f"v_{port} {port} 0 dc 0 ac 0")
    runs = []
    for bottom in BOTTOMS:
        runs += [f"alter v_{bottom} acmag=1",
                 f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                 f"let charge = imag(v_vtop#branch) / (2 * pi * {FREQUENCY:g})",
                 f'echo "charge_{bottom} $&charge"',
                 f"alter v_{bottom} acmag=0"]
    newline = "\n"
    return f"""* Donresi array weights bench
.include {header}
.include {netlist}

xarray {' '.join(ports)} cap_array
{newline.join(sources)}

.control
set num_threads=1
{newline.join(runs)}
.endc
.end
"""


def read_charges(log):
    charges = {}
    for name, value in re.findall(r"^charge_(\w+) (\S+)\s*$", log, re.M):
        charges[name] = float(value)
    missing = [bottom for bottom in BOTTOMS if bottom not in charges]
    if missing:
        raise ArrayError(f"no charge printed for {', '.join(missing)}")
    return charges


def bit_errors(charges):
    """Signed error of every bit in LSB, against the 64 coarse units' charge over 1024."""
    if any(charges[bottom] <= 0 for bottom in BOTTOMS):
        raise ArrayError(f"a bottom net moves no charge or the wrong sign onto vtop: {charges}")
    lsb = sum(charges[bottom] for bottom in COARSE) / 1024
    errors = {bit: charges[bit] / lsb - weight for bit, weight in BITS.items()}
    return errors, lsb


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        ports, body = subcircuit(Path(netlist).read_text())
        units = mim_units(body, expected_sides())
        check_units(units, expected_units())
        pairs = capacitances(body)

        deck_file = run_dir / "weights.sp"
        deck_file.write_text(deck(header, netlist, ports))
        run = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=run_dir, capture_output=True, text=True)
        (run_dir / "weights.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ArrayError(f"ngspice exited {run.returncode}, see {run_dir / 'weights.log'}")
        errors, lsb = bit_errors(read_charges(run.stdout))
        step_code, step = worst_step(fine_steps(errors))
        figures = {**totals(pairs, ports), **couplings(pairs, units)}
    except ArrayError as error:
        print(f"array_weights: {error}", file=sys.stderr)
        return 1

    print(f"units = {sum(units.values())}")
    print(f"lsb_af = {lsb * 1e18:.6g}")
    for bit, error in errors.items():
        print(f"error_{bit}_lsb = {error:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    print(f"fine_step_code = {step_code}")
    print(f"fine_step_signed_lsb = {step:.5f}")
    print(f"fine_step_lsb = {abs(step):.5f}")
    print(f"error_lsb = {max(abs(error) for error in errors.values()):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
