#!/usr/bin/env python3
"""Write the synthesised logic as a SPICE subcircuit of kit cells, with the pins in the kit's order."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def expand_ports(names):
    """clk data[2:0] -> (clk, clk), (data[2], data2), (data[1], data1), (data[0], data0)"""
    ports = []
    for name in names:
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if not bus:
            ports.append((name, name))
            continue
        base, high, low = bus.group(1), int(bus.group(2)), int(bus.group(3))
        step = -1 if high >= low else 1
        for index in range(high, low + step, step):
            ports.append((f"{base}[{index}]", f"{base}{index}"))
    return ports


def kit_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{path} defines no subcircuit")
    return pins


def listed_cells(config):
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells")
    if not cells:
        raise NetlistError(f"{config} has no [library] cells")
    return set(cells)


def port_bits(module):
    """Map each port bit's name (data[3], or clk for a single bit) to its net number."""
    bits = {}
    for name, port in module["ports"].items():
        for net in port["bits"]:
            if not isinstance(net, int):
                raise NetlistError(f"port {name} is tied to constant {net}")
        if len(port["bits"]) == 1:
            bits[name] = port["bits"][0]
            continue
        offset = module["netnames"][name].get("offset", 0)
        for index, net in enumerate(port["bits"]):
            bits[f"{name}[{index + offset}]"] = net
    return bits


def write(module, name, ports, pins, listed):
    bits = port_bits(module)
    order = expand_ports(ports)
    wanted = {bit for bit, _ in order}
    if wanted != set(bits):
        missing = sorted(set(bits) - wanted)
        extra = sorted(wanted - set(bits))
        raise NetlistError(f"port list differs from the netlist: missing {missing}, not in the netlist {extra}")

    # Two ports on one net would need a buffer that SPICE can't imply
    nets = {}
    for bit, spice_name in order:
        net = bits[bit]
        if net in nets:
            raise NetlistError(f"ports {nets[net]} and {spice_name} share one net")
        nets[net] = spice_name

    unlisted = sorted({cell["type"] for cell in module["cells"].values()} - listed)
    if unlisted:
        raise NetlistError("cells not in [library] cells of the sign-off configuration: " + " ".join(unlisted))

    lines = [f"* {name}: synthesised logic on sky130_fd_sc_hd", f".subckt {name} {' '.join(s for _, s in order)} vdd vss"]
    for number, cell in enumerate(module["cells"].values(), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"{kind} has no subcircuit in the kit's SPICE")
        connections = cell["connections"]
        unknown = sorted(set(connections) - set(pins[kind]))
        if unknown:
            raise NetlistError(f"{kind} has no pin {' '.join(unknown)}")

        nodes = []
        for pin in pins[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin not in connections:
                if cell["port_directions"].get(pin, "output") != "output":
                    raise NetlistError(f"input {pin} of {kind} instance {number} is unconnected")
                nodes.append(f"open_{number}_{pin.lower()}")
            else:
                net = connections[pin][0]
                if not isinstance(net, int):
                    raise NetlistError(f"{kind} instance {number} pin {pin} is tied to constant {net}")
                nodes.append(nets.get(net, f"n{net}"))
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("output")
    parser.add_argument("--top", required=True, help="module in the JSON netlist")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("--ports", required=True, help="subcircuit pins in order, buses as name[high:low]")
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--config", required=True, help="sign-off configuration whose [library] cells must hold every cell")
    args = parser.parse_args()

    try:
        design = json.loads(Path(args.json).read_text())
        if args.top not in design["modules"]:
            raise NetlistError(f"{args.json} has no module {args.top}")
        text = write(design["modules"][args.top], args.name, args.ports.split(),
                     kit_pins(args.kit_spice), listed_cells(args.config))
    except (NetlistError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    staged = output.with_suffix(".tmp")
    staged.write_text(text)
    staged.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
