import numpy as np
import pytest

from donresi import gate_stress
from donresi.gate_stress import Device, StressError

CELLS = """* cells
.subckt sample_gate vin bot sample vdd vss
XMIN vin hgate bot vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='x'
XMP bot sample vin vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XCB hgate bot sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
.ends
.subckt coarse_switch bot vref
XMPS bot gate_p vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
.ends
.subckt reset_switch vtop vcm reset vss
XMTOP vtop reset vcm vss sky130_fd_pr__nfet_01v8 L=0.6 W=2.4
.ends
"""

DECK = """* deck
Xgate vin bc sample vdd 0 sample_gate
Xcoarse bc vref coarse_switch
Xcoarse_twin bc vref coarse_switch
Xreset vtop vcm reset vss reset_switch
"""


def test_devices_come_from_the_netlist_with_their_nets():
    subckts = gate_stress.read_subckts(CELLS, gate_stress.CELLS)
    assert [d.name for d in subckts["sample_gate"][1]] == ["xmin", "xmp"]
    devices, repeats = gate_stress.instances(DECK, subckts)
    assert repeats == ["xcoarse_twin"]
    by_name = {d.name: d for d in devices}
    assert by_name["xgate.xmin"] == Device("xgate.xmin", "nfet", "v(vin)", "v(xgate.hgate)", "v(bc)", "0")
    assert by_name["xgate.xmp"].kind == "pfet"
    assert by_name["xcoarse.xmps"].g == "v(xcoarse.gate_p)"
    assert by_name["xreset.xmtop"].b == "v(vss)"


def test_devices_inside_the_decks_own_subcircuits_are_found():
    deck = """* deck
.subckt core vin vref sample vdd vss
Xgate vin bc sample vdd vss sample_gate
Xcoarse bc vref coarse_switch
Xcoarse_twin bc vref coarse_switch
.ends
Xcore vin vref sample vdd 0 core
"""
    subckts = gate_stress.read_subckts(CELLS, gate_stress.CELLS)
    devices, repeats = gate_stress.instances(deck, subckts)
    assert repeats == ["xcore.xcoarse_twin"]
    by_name = {d.name: d for d in devices}
    # ports map to the deck's nets, inner nets get the instance path, ground stays ground
    assert by_name["xcore.xgate.xmin"] == Device("xcore.xgate.xmin", "nfet", "v(vin)", "v(xcore.xgate.hgate)",
                                                 "v(xcore.bc)", "0")
    assert by_name["xcore.xcoarse.xmps"].s == "v(vref)"
    with pytest.raises(StressError, match="xcore has 4 nets, core has 5 ports"):
        gate_stress.instances(deck.replace("Xcore vin vref sample vdd 0 core", "Xcore vin vref sample vdd core"),
                              subckts)


def test_missing_cell_or_miswired_instance_fails():
    with pytest.raises(StressError, match="no subcircuit reset_switch"):
        gate_stress.read_subckts(CELLS.split(".subckt reset_switch")[0], gate_stress.CELLS)
    subckts = gate_stress.read_subckts(CELLS, gate_stress.CELLS)
    with pytest.raises(StressError, match="xreset has 3 nets, reset_switch has 4 ports"):
        gate_stress.instances("Xreset vtop vcm reset reset_switch\n", subckts)
    with pytest.raises(StressError, match="no instance"):
        gate_stress.instances("Xother a b other\n", subckts)


def bootstrapped(vin, vdd=1.8):
    """An input NMOS with its gate at vin + vdd and a PMOS that is off, both at one instant."""
    waves = {"v(g)": np.array([vin + vdd, 0.0]), "v(d)": np.array([vin, vin]), "v(s)": np.array([vin, vin]),
             "v(b)": np.array([0.0, 0.0]), "v(w)": np.array([vdd, vdd])}
    return waves


def test_device_towards_inversion_counts_its_diffusions_not_its_bulk():
    waves = bootstrapped(1.98)
    nmos = Device("n", "nfet", "v(d)", "v(g)", "v(s)", "v(b)")
    raw, counted = gate_stress.device_stress(nmos, waves, np.array([True, False]))
    assert raw == pytest.approx({"gate-source": 1.8, "gate-drain": 1.8, "gate-bulk": 3.78})
    assert counted["gate-bulk"] == 0.0
    assert counted["gate-source"] == pytest.approx(1.8)
    # once its gate has fallen to 0 V the oxide holds the drain voltage
    raw, counted = gate_stress.device_stress(nmos, waves, np.array([True, True]))
    assert counted["gate-bulk"] == pytest.approx(0.0)
    assert counted["gate-drain"] == pytest.approx(1.98)


def test_accumulated_device_counts_gate_to_bulk():
    # an NMOS gate pulled 0.43 V below its bulk, diffusions at 1.2 V
    waves = {"v(g)": np.array([-0.43, 0.0]), "v(d)": np.array([1.2, 1.2]), "v(s)": np.array([1.2, 1.2]),
             "v(b)": np.array([0.0, 0.0]), "v(w)": np.array([1.8, 1.8]), "v(h)": np.array([3.0, 0.0])}
    nmos = Device("n", "nfet", "v(d)", "v(g)", "v(s)", "v(b)")
    _, counted = gate_stress.device_stress(nmos, waves, np.array([True, True]))
    assert counted["gate-bulk"] == pytest.approx(0.43)
    assert counted["gate-drain"] == pytest.approx(1.63)
    # a PMOS gate 1.2 V above its well is accumulated; at 0 V it is towards inversion
    pmos = Device("p", "pfet", "v(d)", "v(h)", "v(s)", "v(w)")
    _, counted = gate_stress.device_stress(pmos, waves, np.array([True, False]))
    assert counted["gate-bulk"] == pytest.approx(1.2)
    _, counted = gate_stress.device_stress(pmos, waves, np.array([False, True]))
    assert counted["gate-bulk"] == 0.0
    assert counted["gate-source"] == pytest.approx(1.2)


def test_worst_names_device_and_pair_in_either_order():
    waves = {"v(a)": np.array([0.0, 1.9]), "v(b)": np.array([0.0, 0.1]), "v(c)": np.array([0.0, 2.1])}
    first = Device("first", "nfet", "v(b)", "v(a)", "v(b)", "v(b)")
    second = Device("second", "nfet", "v(c)", "v(b)", "v(b)", "v(b)")
    window = np.array([True, True])
    for devices in ([first, second], [second, first]):
        raw, counted = gate_stress.worst(devices, waves, window)
        assert raw == pytest.approx((2.0, "second", "gate-drain"))
        assert counted == pytest.approx((2.0, "second", "gate-drain"))


def acquisitions(levels, vdd=1.8):
    time = np.arange(0, 16e-6, 1e-9)
    sample = np.zeros_like(time)
    source = np.zeros_like(time)
    for index, level in enumerate(levels):
        start = 1e-6 + 5e-6 * index
        sample[(time >= start) & (time < start + 1.25e-6)] = vdd
        source[time >= start - 2.5e-6] = level
    return {"time": time, "v(sample)": sample, "v(vin_src)": source}


def test_windows_name_each_acquisition_by_its_input():
    found = gate_stress.windows(acquisitions([1.2, 1.8, -0.3]), 1.8)
    assert list(found) == ["1v2", "vdd", "below_vss"]
    edge, window = found["below_vss"]
    assert edge == pytest.approx(12.25e-6, abs=2e-9)
    assert window.sum() == pytest.approx(5000, abs=2)


def test_windows_cover_each_conversion_to_the_next():
    found = gate_stress.windows(acquisitions([1.2, 1.8, -0.3]), 1.8)
    time = np.arange(0, 16e-6, 1e-9)
    first, second = time[found["1v2"][1]], time[found["vdd"][1]]
    assert first[0] == 0.0
    assert first[-1] == pytest.approx(6e-6 - 1e-9, abs=2e-9)
    assert second[0] == pytest.approx(6e-6, abs=2e-9)
    assert not np.any(found["1v2"][1] & found["vdd"][1])


def test_windows_refuse_a_missing_or_unknown_input():
    with pytest.raises(StressError, match="no acquisition at vdd"):
        gate_stress.windows(acquisitions([1.2, -0.3]), 1.8)
    with pytest.raises(StressError, match="none of"):
        gate_stress.windows(acquisitions([1.2, -0.3, 1.7]), 1.8)


def test_peak_time_finds_the_counted_instant():
    waves = {"time": np.array([0.0, 1.0, 2.0]), "v(g)": np.array([-0.2, 3.0, -0.4]),
             "v(d)": np.array([2.0, 0.5, 0.0]), "v(s)": np.array([2.0, 0.5, 0.0]), "v(b)": np.zeros(3)}
    nmos = Device("n", "nfet", "v(d)", "v(g)", "v(s)", "v(b)")
    window = np.array([True, True, True])
    # the gate is above its bulk at 1 s, so the counted gate-bulk peak is the accumulated one at 2 s
    assert gate_stress.peak_time([nmos], waves, window, (0.4, "n", "gate-bulk"), True) == 2.0
    assert gate_stress.peak_time([nmos], waves, window, (3.0, "n", "gate-bulk"), False) == 1.0
