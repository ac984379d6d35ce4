import re
from pathlib import Path

import numpy as np
import pytest

from donresi import blocks
from donresi.blocks import BlockError

CASES = Path(__file__).parent / "cases"
OFFSET_LOG = (CASES / "blocks_offset.txt").read_text()
CORE = Path(__file__).parent.parent / "spice" / "donresi_core.spice"
VDD = 1.8
# vtop's step per volt on the 32-unit plate at tt, nominal devices, as that run used it
PLATE_STEP = 0.3434225603
UNIT = 20e-15


# ngspice output

def test_values_are_read():
    values = blocks.read_values(OFFSET_LOG, ["balance", "level"])
    assert values["level"] == pytest.approx(0.59736163827)
    assert values["balance"] == pytest.approx(1.4050866304e-08)


def test_missing_value_raises():
    with pytest.raises(BlockError, match="no value printed for output_noise"):
        blocks.read_values(OFFSET_LOG, ["balance", "output_noise"])


@pytest.mark.parametrize("line", ["balance = 1.2.3", "balance = nan", "level = 0.5"])
def test_garbled_or_repeated_value_raises(line):
    log = OFFSET_LOG.replace("balance = 1.4050866304e-08", line) if "balance" in line else OFFSET_LOG + line
    with pytest.raises(BlockError):
        blocks.read_values(log, ["balance", "level"])


def test_trials_are_read():
    trials = blocks.read_trials(OFFSET_LOG, 11)
    assert trials[1] == (0.0232949, 1.8, 1.8, 7978.4, 5850.9)
    assert trials[0][2] < 1e-6


def test_truncated_trials_raise():
    with pytest.raises(BlockError, match="10 trials printed, 11 expected"):
        blocks.read_trials(OFFSET_LOG.replace("trial 10 ", "nothing "), 11)


@pytest.mark.parametrize("old, new", [("trial 4 0.00291187", "trial 4 0.0029x187"),
                                      ("trial 4 0.00291187 1.8 1.8 992.5 620.7", "trial 4 0.00291187 1.8 1.8 992.5"),
                                      ("trial 4 ", "trial 5 ")])
def test_garbled_trial_raises(old, new):
    with pytest.raises(BlockError):
        blocks.read_trials(OFFSET_LOG.replace(old, new), 11)


def test_log_checks():
    blocks.check_log(OFFSET_LOG, "offset")
    with pytest.raises(BlockError, match="HSPICE compatibility"):
        blocks.check_log(OFFSET_LOG.replace("hs a", "none"), "offset")
    with pytest.raises(BlockError, match="Timestep too small"):
        blocks.check_log(OFFSET_LOG + "doAnalyses: TRAN:  Timestep too small\n", "offset")
    with pytest.raises(BlockError, match="failed"):
        blocks.check_log(OFFSET_LOG + "meas tran decided find v(cmp) at=1.83e-07 failed!\n", "offset")


# Offset search

def window():
    return -blocks.WINDOW / PLATE_STEP, blocks.WINDOW / PLATE_STEP


def test_threshold_from_recorded_trials():
    threshold, width = blocks.offset_threshold(blocks.read_trials(OFFSET_LOG, 11), *window(), VDD)
    assert threshold == pytest.approx((0.000591472 + 0.000636969) / 2)
    assert width * PLATE_STEP < 0.02e-3


def test_threshold_rejects_a_sequence_that_is_not_the_bisection():
    trials = blocks.read_trials(OFFSET_LOG, 11)
    trials[3] = (0.0060, *trials[3][1:])
    with pytest.raises(BlockError, match="not the bisection"):
        blocks.offset_threshold(trials, *window(), VDD)


def test_threshold_rejects_an_unresolved_latch():
    trials = blocks.read_trials(OFFSET_LOG, 11)
    trials[9] = (trials[9][0], 1.8, 0.95, trials[9][3])
    with pytest.raises(BlockError, match="unresolved"):
        blocks.offset_threshold(trials, *window(), VDD)


def test_threshold_outside_the_window_raises():
    low, high = window()
    trials, upper = [], high
    for _ in range(blocks.TRIALS):
        step = (low + upper) / 2
        trials.append((step, VDD, VDD, 0.0, 0.0))
        upper = step
    with pytest.raises(BlockError, match="outside the window"):
        blocks.offset_threshold(trials, low, high, VDD)


def test_injection_is_the_difference_at_zero_step():
    trials = blocks.read_trials(OFFSET_LOG, 11)
    assert blocks.injection(trials) == pytest.approx(-124.8e-6)
    with pytest.raises(BlockError, match="not zero"):
        blocks.injection(trials[1:])


def test_wide_trials_are_read():
    wide = blocks.read_wide(OFFSET_LOG)
    assert wide == [(-0.116474614, -40379.5, -29649.5), (0.116474614, 39626.8, 30046.6)]


@pytest.mark.parametrize("old, new", [("wide 1.164746140e-01 39626.8 30046.6", ""),
                                      ("wide 1.164746140e-01 39626.8 30046.6", "wide 1.164746140e-01 39626.8"),
                                      ("wide 1.164746140e-01", "wide 1.16474x140e-01"),
                                      ("wide -1.164746140e-01", "wide 1.164746140e-01")])
def test_garbled_or_missing_wide_trial_raises(old, new):
    with pytest.raises(BlockError):
        blocks.read_wide(OFFSET_LOG.replace(old, new))


def test_hold_square_of_a_known_bend():
    # vtop - vhold = -0.1 mV + 0.75 dvtop + 0.2 dvtop^2 with dvtop = PLATE_STEP * step
    def difference(step):
        top = PLATE_STEP * step
        return 1e6 * (-1e-4 + 0.75 * top + 0.2 * top ** 2)
    trials = [(0.0, VDD, VDD, 0.0, difference(0.0))]
    for sign in (1, -1):
        wide = [(-0.1, 0.0, difference(-0.1)), (0.1, 0.0, difference(0.1))]
        if sign < 0:
            # a bend of the other sign
            wide = [(step, top, 2e6 * (-1e-4) - value) for step, top, value in wide]
        assert blocks.hold_square(trials, wide, PLATE_STEP) == pytest.approx(0.2 * sign, rel=1e-9)


def test_hold_square_refuses_uneven_wide_trials():
    trials = blocks.read_trials(OFFSET_LOG, 11)
    with pytest.raises(BlockError, match="not symmetric"):
        blocks.hold_square(trials, [(-0.1, 0.0, 0.0), (0.12, 0.0, 0.0)], PLATE_STEP)


def test_transient_step_matches_the_ac_figure():
    slope = blocks.transient_step(blocks.read_trials(OFFSET_LOG, 11))
    assert slope == pytest.approx(PLATE_STEP, rel=2e-4)


# Capacitance rows

def ideal_rows(top_ground=100e-15, x_ground=5e-15, top_hold=240e-15, hold_ground=640e-15):
    """AC readings of a network of ideal capacitors, signed as ngspice prints its branch currents."""
    units = {"bc3": 32, "bc2": 16, "bc1": 8, "bc0": 8, "bf7": 8, "bf6": 4, "bf5": 2, "bf4": 1,
             "bf3": 8, "bf2": 4, "bf1": 2, "bf0": 1}
    couplings = {}
    for bottom, count in units.items():
        node = "vtop" if bottom in ("bc3", "bc2", "bc1", "bc0", "bf7", "bf6", "bf5", "bf4") else "vx"
        couplings[frozenset((node, bottom))] = count * UNIT
    couplings[frozenset(("vtop", "vx"))] = UNIT
    couplings[frozenset(("vtop", "vhold"))] = top_hold
    grounds = {"vtop": top_ground, "vx": x_ground, "vhold": hold_ground}
    values = {}
    for port in blocks.PORTS:
        total = grounds[port]
        for node in [*blocks.PORTS, *blocks.BOTTOMS]:
            coupling = couplings.get(frozenset((port, node)), 0.0)
            values[f"c_{port}_{node}"] = coupling
            total += coupling
        values[f"c_{port}_{port}"] = -total
    return values, couplings, grounds


def floating_steps(couplings, grounds):
    """vtop's step for 1 V on each bottom net with vtop, vx and vhold all floating."""
    nodes = blocks.PORTS
    matrix = np.zeros((3, 3))
    for row, node in enumerate(nodes):
        matrix[row, row] = grounds[node] + sum(value for pair, value in couplings.items() if node in pair)
        for column, other in enumerate(nodes):
            if other != node:
                matrix[row, column] = -couplings.get(frozenset((node, other)), 0.0)
    steps = {}
    for bottom in blocks.BOTTOMS:
        charge = np.array([couplings.get(frozenset((node, bottom)), 0.0) for node in nodes])
        steps[bottom] = np.linalg.solve(matrix, charge)[0]
    return steps


def test_parameters_of_an_ideal_network():
    values, couplings, grounds = ideal_rows()
    parameters, figures = blocks.capacitance_parameters(values, 1.5e-15)
    assert parameters["c_coarse2"] == pytest.approx(640)
    assert parameters["c_fine0"] == pytest.approx(20)
    assert parameters["c_bridge"] + parameters["c_x_top"] == pytest.approx(20)
    assert parameters["c_x_top"] == pytest.approx(1.5)
    assert parameters["c_x_ground"] == pytest.approx(5)
    assert parameters["c_hold"] == pytest.approx(880)
    assert parameters["c_top_ground"] == pytest.approx(100 + 240 - 240 ** 2 / 880)
    assert figures["c_top_hold_ff"] == pytest.approx(240)


def test_model_steps_follow_the_floating_network():
    values, couplings, grounds = ideal_rows()
    parameters, _ = blocks.capacitance_parameters(values, 0.0)
    model = blocks.model_steps(parameters)
    exact = floating_steps(couplings, grounds)
    for bottom in blocks.BOTTOMS:
        assert model[bottom] == pytest.approx(exact[bottom], rel=1e-9)


def test_negative_capacitance_raises():
    values, _, _ = ideal_rows(top_ground=-400e-15)
    with pytest.raises(BlockError, match="c_top_ground"):
        blocks.capacitance_parameters(values, 0.0)


# Decks

def test_decks_share_their_instances():
    decks = [blocks.capacitance_deck("header.spice", "cells.spice"),
             blocks.floating_deck("header.spice", "cells.spice"),
             blocks.offset_deck("header.spice", "cells.spice", -0.04, 0.04, 0.12)]
    instances = [[line for line in deck.splitlines() if line.startswith("x")] for deck in decks]
    assert instances[0] == instances[1] == instances[2]
    for deck in decks:
        includes = [line for line in deck.splitlines() if line.startswith(".include")]
        assert includes[:2] == [".include header.spice", ".include cells.spice"]
        assert "set num_threads=1" in deck


def test_wires_are_the_core_estimates():
    core = dict(re.findall(r"^cwire_\w+ (\w+) vss (\S+)", CORE.read_text(), re.M))
    for net, value in blocks.WIRES.items():
        assert core[net] == value


def test_missing_setting_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BlockError, match="SIGNOFF_HEADER is not set"):
        blocks.run_blocks(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(BlockError, match="no such file"):
        blocks.run_blocks(tmp_path)


def test_noise_is_labelled_an_estimate(capsys):
    blocks.print_parameters({"offset": -2e-4, "noise_rms": 1e-4}, {"hold_follows": 0.25})
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "noise_rms_estimate = 0.0001"
