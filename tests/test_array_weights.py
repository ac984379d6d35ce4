import math
from collections import Counter

import pytest

from donresi import array_weights as weights

U = 20e-15


def ideal_charges(unit=U):
    """Charges of a perfect array: 64 coarse units on vtop, the fine bits binary below bc1."""
    charges = {"bc3": 32 * unit, "bc2": 16 * unit, "bc1": 8 * unit, "bc0": 8 * unit}
    for bit in range(8):
        charges[f"bf{bit}"] = unit * 2 ** (bit - 4)
    return charges


NETLIST = """* test
.subckt other a b
C0 a b 1f
.ends
.subckt cap_array vtop vx vhold bc3 vss
X0 vtop bc3 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X1 vtop bc3 sky130_fd_pr__cap_mim_m3_1 l=3
+ w=3
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 vx vtop sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 vtop bc3 2.5f
Cw1 bc3 vtop 0.5e-15
Cw2 vx vss 3f
Cw3 vss vss 9f
.ends
"""


def test_spice_numbers():
    assert weights.spice_number("4.5f") == pytest.approx(4.5e-15)
    assert weights.spice_number("1e-15") == pytest.approx(1e-15)
    assert weights.spice_number("0.12264p") == pytest.approx(1.2264e-13)
    assert weights.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(weights.ArrayError):
        weights.spice_number("lots")


def test_subcircuit_and_capacitances():
    ports, body = weights.subcircuit(NETLIST)
    assert ports == ["vtop", "vx", "vhold", "bc3", "vss"]
    pairs = weights.capacitances(body)
    assert pairs[frozenset(("vtop", "bc3"))] == pytest.approx(3e-15)
    assert pairs[frozenset(("vx", "vss"))] == pytest.approx(3e-15)
    assert frozenset(("vss",)) not in pairs


def test_missing_subcircuit_fails():
    with pytest.raises(weights.ArrayError):
        weights.subcircuit(NETLIST.replace("cap_array", "something_else"))


def test_units_drop_shorted_dummies():
    _, body = weights.subcircuit(NETLIST)
    assert weights.mim_units(body) == Counter({("vtop", "bc3"): 2, ("vx", "vtop"): 1})


@pytest.mark.parametrize("bad", ["m=2", "w=2", "l=3.5"])
def test_merged_or_resized_unit_fails(bad):
    key = bad.split("=")[0]
    line = "X9 vtop bc3 sky130_fd_pr__cap_mim_m3_1 l=3 w=3"
    line = line.replace(f"{key}=3", bad) if key in ("w", "l") else line + " " + bad
    _, body = weights.subcircuit(NETLIST.replace("Cw0", line + "\nCw0"))
    with pytest.raises(weights.ArrayError):
        weights.mim_units(body)


def test_expected_units_follow_the_generator():
    wanted = weights.expected_units()
    assert wanted[("vtop", "bc3")] == 32
    assert wanted[("vx", "bf3")] == 8
    assert wanted[("vx", "vtop")] == 1
    assert sum(wanted.values()) == 127


def test_unit_count_mismatch_fails():
    wanted = weights.expected_units()
    found = wanted.copy()
    found[("vtop", "bc3")] -= 1
    found[("vtop", "bc2")] += 1
    with pytest.raises(weights.ArrayError):
        weights.check_units(found, wanted)
    weights.check_units(wanted.copy(), wanted)


def test_ideal_array_has_no_error():
    errors, lsb = weights.bit_errors(ideal_charges())
    assert lsb == pytest.approx(64 * U / 1024)
    assert max(abs(error) for error in errors.values()) < 1e-9
    assert "bc0" not in errors


def test_one_fine_bit_high_by_one_percent():
    charges = ideal_charges()
    charges["bf3"] *= 1.01
    errors, _ = weights.bit_errors(charges)
    assert errors["bf3"] == pytest.approx(0.08)
    assert errors["bf7"] == pytest.approx(0)


def test_coarse_error_is_against_the_whole_coarse_charge():
    # bc3 one percent high also raises the LSB, so bc3 gains 512 * (1.01 / 1.005 - 1)
    charges = ideal_charges()
    charges["bc3"] *= 1.01
    errors, _ = weights.bit_errors(charges)
    assert errors["bc3"] == pytest.approx(512 * (1.01 / 1.005 - 1))
    assert errors["bf0"] == pytest.approx(1 / 1.005 - 1)
    assert errors["bc3"] > 0 > errors["bc2"]


def test_wrong_sign_or_missing_charge_fails():
    charges = ideal_charges()
    charges["bf5"] = -charges["bf5"]
    with pytest.raises(weights.ArrayError):
        weights.bit_errors(charges)
    log = "\n".join(f"charge_{name} {value:g}" for name, value in ideal_charges().items() if name != "bf2")
    with pytest.raises(weights.ArrayError):
        weights.read_charges(log)


def test_charges_read_from_the_log():
    log = "Note: something\ncharge_bc3 6.4e-13\n" + "\n".join(
        f"charge_{name} {value:g}" for name, value in ideal_charges().items() if name != "bc3")
    charges = weights.read_charges(log)
    assert charges["bc3"] == pytest.approx(6.4e-13)
    assert charges["bf0"] == pytest.approx(U / 16)


def coupling_case(extra_on, extra):
    """Two vtop groups with 1 fF of fringe a unit, 4 vx units, and extra fF from vtop to one net."""
    units = Counter({("vtop", "bc3"): 3, ("vtop", "bc2"): 1, ("vx", "bf3"): 4, ("vx", "vtop"): 1})
    pairs = Counter({frozenset(("vtop", "bc3")): 3e-15, frozenset(("vtop", "bc2")): 1e-15,
                     frozenset(("vx", "bf3")): 4.8e-15, frozenset(("vx", "vtop")): 1.5e-15,
                     frozenset(("vhold", "bf0")): 0.02e-15, frozenset(("vhold", "bc1")): 0.07e-15})
    pairs[frozenset(("vtop", extra_on))] += extra * 1e-15
    return weights.couplings(pairs, units)


def test_unratioed_coupling_known_answer():
    figures = coupling_case("bc2", 0.4)
    # mean fringe 4.4 / 4 = 1.1 fF a unit
    assert figures["fringe_vtop_ff"] == pytest.approx(1.1)
    assert figures["vtop_bc2_unratioed_ff"] == pytest.approx(0.3)
    assert figures["vtop_bc3_unratioed_ff"] == pytest.approx(-0.3)
    assert figures["vx_vtop_beyond_bridge_ff"] == pytest.approx(1.5 - 1.2)
    assert figures["vhold_dac_worst_ff"] == pytest.approx(0.07)


# mean fringe 1.2 fF a unit in the first two cases, 1 fF in the third
@pytest.mark.parametrize("net, extra, worst", [("bc3", 0.8, 0.2), ("bc2", 0.8, 0.6), ("bf1", 0.25, 0.25)])
def test_unratioed_worst_in_either_group(net, extra, worst):
    figures = coupling_case(net, extra)
    values = [figures[f"vtop_{bottom}_unratioed_ff"] for bottom in weights.BOTTOMS]
    assert figures["vtop_unratioed_worst_ff"] == pytest.approx(worst)
    assert figures["vtop_unratioed_worst_ff"] == pytest.approx(max(map(abs, values)))
    assert figures[f"vtop_{net}_unratioed_ff"] > 0
    if net == "bf1":
        # a net with no unit on vtop keeps all of its coupling
        assert figures["vtop_bf1_unratioed_ff"] == pytest.approx(0.25)


def test_deck_includes_header_then_netlist():
    ports = ["vtop", "vx", "vhold", "bc3", "vss"]
    text = weights.deck("/h/header.spice", "/n/netlist.spice", ports)
    assert text.splitlines()[0].startswith("*")
    assert text.index(".include /h/header.spice") < text.index(".include /n/netlist.spice")
    assert "rvx vx 0" in text and "v_vx" not in text
    assert "xarray vtop vx vhold bc3 vss cap_array" in text
    assert text.count("alter v_bf0 acmag=1") == 1
    assert math.isclose(weights.FREQUENCY, 1e6)


@pytest.mark.parametrize("vx, bc1, worst", [(0.09, 0.07, 0.09), (0.01, 0.07, 0.07)])
def test_vhold_worst_includes_vx(vx, bc1, worst):
    units = Counter({("vtop", "bc3"): 1, ("vx", "bf3"): 1})
    pairs = Counter({frozenset(("vtop", "bc3")): 1e-15, frozenset(("vx", "bf3")): 1e-15,
                     frozenset(("vhold", "vx")): vx * 1e-15, frozenset(("vhold", "bc1")): bc1 * 1e-15,
                     frozenset(("vhold", "vss")): 5e-15, frozenset(("vhold", "vtop")): 0.3e-15})
    figures = weights.couplings(pairs, units)
    assert figures["vhold_vx_ff"] == pytest.approx(vx)
    assert figures["vhold_dac_worst_ff"] == pytest.approx(worst)


def test_garbled_capacitance_fails():
    _, body = weights.subcircuit(NETLIST.replace("Cw0 vtop bc3 2.5f", "Cw0 vtop bc3 lots"))
    with pytest.raises(weights.ArrayError):
        weights.capacitances(body)


def fine_errors(**errors):
    values = {f"bf{bit}": 0.0 for bit in range(8)}
    values.update(errors)
    return values


def test_ideal_fine_bits_step_by_one_lsb():
    steps = weights.fine_steps(fine_errors())
    assert sorted(steps) == list(range(2, 256, 2))
    assert max(map(abs, steps.values())) == 0


def test_light_vx_bits_add_up_at_every_sixteenth_code():
    # each vx bit 1% light: the 16th code's step gains 0.08 + 0.04 + 0.02 + 0.01
    steps = weights.fine_steps(fine_errors(bf3=-0.08, bf2=-0.04, bf1=-0.02, bf0=-0.01))
    assert steps[16] == pytest.approx(0.15)
    assert steps[128] == pytest.approx(0.15)
    assert steps[8] == pytest.approx(-0.08 + 0.07)
    assert steps[2] == pytest.approx(-0.02 + 0.01)
    assert weights.worst_step(steps) == (16, pytest.approx(0.15))


@pytest.mark.parametrize("bf4, bf7, code, worst", [(0.1, -0.3, 128, -0.4), (0.4, 0.1, 16, 0.4)])
def test_worst_step_in_either_order(bf4, bf7, code, worst):
    steps = weights.fine_steps(fine_errors(bf4=bf4, bf7=bf7))
    assert weights.worst_step(steps) == (code, pytest.approx(worst))


@pytest.mark.parametrize("bad", [None, float("nan"), "lots"])
def test_missing_or_garbled_fine_error_fails(bad):
    errors = fine_errors()
    if bad is None:
        del errors["bf2"]
    else:
        errors["bf2"] = bad
    with pytest.raises(weights.ArrayError):
        weights.fine_steps(errors)


def test_no_transitions_fails():
    with pytest.raises(weights.ArrayError):
        weights.worst_step({})


def test_bridge_side_from_the_generator():
    sides = weights.expected_sides()
    assert list(sides) == [("vx", "vtop")]
    assert 3 < sides[("vx", "vtop")] < 3.2
    line = "X9 vx vtop sky130_fd_pr__cap_mim_m3_1 l={side} w={side}"
    _, body = weights.subcircuit(NETLIST.replace("X3 vx vtop sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
                                                 line.format(side=3.03)))
    assert weights.mim_units(body, {("vx", "vtop"): 3.03})[("vx", "vtop")] == 1
    with pytest.raises(weights.ArrayError):
        weights.mim_units(body)
    _, body = weights.subcircuit(NETLIST)
    with pytest.raises(weights.ArrayError):
        weights.mim_units(body, {("vx", "vtop"): 3.03})


def test_unreadable_netlist_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no array here\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert weights.main() == 1
    assert "no subcircuit cap_array" in capsys.readouterr().err


def test_fine_step_from_hand_built_charges():
    # vx bits one percent light in the charge they move onto vtop, as a light bridge leaves them
    charges = ideal_charges()
    for bit in range(4):
        charges[f"bf{bit}"] *= 0.99
    errors, _ = weights.bit_errors(charges)
    code, step = weights.worst_step(weights.fine_steps(errors))
    assert (code, step) == (16, pytest.approx(0.15))
