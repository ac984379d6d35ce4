import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic_netlist.py"

sys.path.insert(0, str(ROOT / "scripts"))

import logic_netlist  # noqa: E402

KIT = """* made-up cells in the kit's pin style
.subckt kit__inv A VGND VNB VPB VPWR Y
.ends
.subckt kit__dff CLK D VGND VNB VPB VPWR Q
.ends
.subckt kit__tie VGND VNB VPB VPWR HI LO
.ends
"""


def cell(kind, connections, directions):
    return {"type": kind, "connections": connections, "port_directions": directions}


def module(shared_output=False):
    """clk and a two-bit bus out[1:0]: out[1] is a flip-flop, out[0] its inverse."""
    return {
        "ports": {
            "clk": {"direction": "input", "bits": [2]},
            "out[0]": {"direction": "output", "bits": [3]},
            "out[1]": {"direction": "output", "bits": [4 if not shared_output else 3]},
        },
        "netnames": {},
        "cells": {
            "$flop": cell("kit__dff", {"CLK": [2], "D": [5], "Q": [4]},
                          {"CLK": "input", "D": "input", "Q": "output"}),
            "$inverter": cell("kit__inv", {"A": [4], "Y": [3]}, {"A": "input", "Y": "output"}),
            "$tie": cell("kit__tie", {"HI": [5]}, {"HI": "output", "LO": "output"}),
        },
    }


def test_bus_ranges_expand_high_bit_first():
    assert logic_netlist.expand_ports(["clk", "data[2:0]"]) == [
        ("clk", "clk"), ("data[2]", "data2"), ("data[1]", "data1"), ("data[0]", "data0")]


def test_pins_follow_the_kit_and_ports_the_given_order():
    text = logic_netlist.write(module(), "logic", ["out[1:0]", "clk"],
                               {"kit__inv": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                                "kit__dff": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
                                "kit__tie": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]},
                               {"kit__inv", "kit__dff", "kit__tie"})
    lines = text.splitlines()
    assert lines[1] == ".subckt logic out1 out0 clk vdd vss"
    assert lines[2] == "x1 clk n5 vss vss vdd vdd out1 kit__dff"
    assert lines[3] == "x2 out1 vss vss vdd vdd out0 kit__inv"
    # the unused LO output gets a net of its own
    assert lines[4] == "x3 vss vss vdd vdd n5 open_3_lo kit__tie"
    assert lines[-1] == ".ends logic"


def run(tmp_path, design, ports="clk out[1:0]", cells=("kit__inv", "kit__dff", "kit__tie")):
    (tmp_path / "design.json").write_text(json.dumps({"modules": {"top": design}}))
    (tmp_path / "kit.spice").write_text(KIT)
    listed = ", ".join(f'"{name}"' for name in cells)
    (tmp_path / "config.toml").write_text(f"[library]\ncells = [{listed}]\n")
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "design.json"), str(tmp_path / "out.spice"),
         "--top", "top", "--name", "logic", "--ports", ports,
         "--kit-spice", str(tmp_path / "kit.spice"), "--config", str(tmp_path / "config.toml")],
        capture_output=True, text=True)


def test_clean_netlist_is_written(tmp_path):
    result = run(tmp_path, module())
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.spice").read_text().startswith("* logic: synthesised logic")


@pytest.mark.parametrize("design, ports, cells, message", [
    (module(), "clk out[1:0]", ("kit__inv", "kit__dff"), "cells not in [library] cells"),
    (module(), "clk out[2:0]", ("kit__inv", "kit__dff", "kit__tie"), "port list differs"),
    (module(shared_output=True), "clk out[1:0]", ("kit__inv", "kit__dff", "kit__tie"), "share one net"),
])
def test_faults_stop_the_build(tmp_path, design, ports, cells, message):
    result = run(tmp_path, design, ports, cells)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.spice").exists()
