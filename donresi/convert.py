"""Convert and overrange benches: the whole converter on transistors converts a list of levels in one transient.

Run by signoff from the project root as `python3 -m donresi.convert levels` or `... overrange`.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, codes, lift, model
from .levels import read_levels
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LISTS = {"levels": ROOT / "tests" / "cases" / "convert_levels.txt",
         "overrange": ROOT / "tests" / "cases" / "overrange_levels.txt"}
LOGIC = ROOT / "build" / "logic" / "donresi_cosim.so"

PERIOD = 250e-9
CYCLES = 20
CLOCK_DELAY = 20e-9
RESET_RELEASE = 140e-9
# Reset release passes a two-stage synchroniser and the logic leaves reset in cycle 17,
# so the first acquisition starts at the fifth rising edge after the release.
FIRST_ACQUISITION = CLOCK_DELAY + 5 * PERIOD
INPUT_EDGE = 50e-9
# A wake-up conversion follows a power-down that aborts the acquisition before it. pd is
# released in the clock's low phase and, like reset, takes five rising edges to acquisition.
POWER_DOWN_DELAY = 60e-9
POWER_DOWN_HOLD = 2e-6

INPUT_RESISTANCE = 1e3
# The clamp current is read once the acquisition has settled, just before the sampling edge,
# and again in the conversion, while the input gates are off and the level is still applied.
SETTLED_BEFORE_EDGE = 5e-9
HOLD_AFTER_EDGE = 3 * PERIOD
ACQUISITION = 5 * PERIOD
# The lift is judged from 60 ns after boost rises, once the start has finished at every corner,
# to the sampling edge.
LIFT_SETTLE = 60e-9

# Residues are read 2 ns before the clock starts to fall in each fine cycle, with the DAC
# settled and the latch still in reset.
FINE_CYCLES = range(9, 17)
RESIDUE_READ = PERIOD / 2 - 2e-9
COARSE_DECISIONS = 3

DATA = [f"data{bit}" for bit in range(9, -1, -1)]
BOOTSTRAP_TOP = "xdut.xcore.xsample.ctop"
INPUT_GATES = "xdut.xcore.xsample.gate"
COARSE_BITS = [f"xdut.cb{bit}" for bit in (2, 1, 0)]
FINE_BITS = [f"xdut.fb{bit}" for bit in range(7, -1, -1)]
NODES = ["vin", "vin_source", "vref", "valid", "xdut.sample", "xdut.boost", "xdut.xcore.vtop", "xdut.xcore.vhold",
         BOOTSTRAP_TOP, INPUT_GATES, *DATA, *COARSE_BITS, *FINE_BITS]
SAVED = [f"v({node})" for node in NODES] + ["i(vin_source)"]


def schedule(conversions):
    """Start of each conversion's acquisition, and the (assert, release) times of pd."""
    starts, power_downs = [], []
    start = FIRST_ACQUISITION
    for index, conversion in enumerate(conversions):
        if index and conversion.role == "wakeup":
            assert_time = start + POWER_DOWN_DELAY
            edges = math.ceil((assert_time + POWER_DOWN_HOLD - CLOCK_DELAY) / PERIOD)
            release = CLOCK_DELAY + (edges + 0.6) * PERIOD
            power_downs.append((assert_time, release))
            start = CLOCK_DELAY + (edges + 5) * PERIOD
        starts.append(start)
        start += CYCLES * PERIOD
    return starts, power_downs


def input_wave(conversions):
    """PWL points: each level is applied 2.5 us before its acquisition starts."""
    starts, _ = schedule(conversions)
    points = [(0.0, conversions[0].volts)]
    for start, conversion in zip(starts[1:], conversions[1:]):
        change = start - CYCLES * PERIOD / 2
        points.append((change, points[-1][1]))
        points.append((change + INPUT_EDGE, conversion.volts))
    return " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)


def power_down_wave(conversions):
    points = [(0.0, "0")]
    for assert_time, release in schedule(conversions)[1]:
        points += [(assert_time, "0"), (assert_time + 2e-9, "{vdd}"), (release, "{vdd}"), (release + 2e-9, "0")]
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def deck(conversions, header, netlist, waves_file):
    stop = schedule(conversions)[0][-1] + CYCLES * PERIOD + 2 * PERIOD
    data_pins = " ".join(DATA)
    loads = "\n".join(f"cload_{pin} {pin} 0 10f" for pin in [*DATA, "valid"])
    saved = " ".join(SAVED)
    return f"""* Donresi convert bench
.include {header}
.include {netlist}
.include {ROOT}/spice/comparator.spice
.include {ROOT}/spice/donresi_core.spice
.include {ROOT}/spice/donresi_logic_cosim.spice
.include {ROOT}/spice/donresi.spice

.model donresi_cosim d_cosim simulation="{LOGIC}"
.model donresi_in adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=50p fall_delay=50p
.model donresi_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=100p t_fall=100p

* supply, reference, input and clock through their source impedances
vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rref vref_source vref 100
vin_source vin_source 0 pwl({input_wave(conversions)})
rin vin_source vin 1k
vclk_source clk_source 0 pulse(0 {{vdd}} {CLOCK_DELAY:.3e} 2n 2n {PERIOD / 2 - 2e-9:.3e} {PERIOD:.3e})
rclk clk_source clk 500
vrst_source rst_source 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 2e-9:.3e} {{vdd}})
rrst rst_source rst_n 1k
vpd_source pd_source 0 pwl({power_down_wave(conversions)})
rpd pd_source pd 1k

xdut vin vref clk rst_n pd {data_pins} valid vdd vdd 0 donresi
{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
option method=gear trtol=1
tran 10n {stop:.4e}
wrdata {waves_file} {saved}
.endc
.end
"""


def sampling_edges(waves, conversions, vdd):
    """Sampling edge and strobe middle of each conversion, in order."""
    time = waves["time"]
    middles = codes.strobes(time, waves["v(valid)"], 0.5 * vdd)
    if len(middles) != len(conversions):
        raise codes.CodeError(f"{len(middles)} valid strobes for {len(conversions)} conversions")

    # The input at each sampling edge, the last one before the strobe, must be the level
    # meant for that conversion. A power-down also ends an acquisition, without a strobe.
    edges = np.array(codes.falling_edges(time, waves["v(xdut.sample)"], 0.5 * vdd))
    found = []
    for conversion, middle in zip(conversions, middles):
        before = edges[edges < middle]
        if not before.size:
            raise codes.CodeError(f"no sampling edge before the strobe at {middle:.4g} s")
        edge = before[-1]
        applied = float(np.interp(edge, time, waves["v(vin_source)"]))
        if abs(applied - conversion.volts) > 1e-6:
            raise codes.CodeError(f"input at the sampling edge {edge:.4g} s is {applied} V, not {conversion.volts} V")
        found.append((edge, middle))
    return found


def measure(waves, conversions, vdd):
    time = waves["time"]
    bits = [waves[f"v({pin})"] for pin in DATA]
    return [codes.read_code(time, bits, middle, vdd) for _, middle in sampling_edges(waves, conversions, vdd)]


def input_current(waves, at):
    """Current into the vin pin, from the probe on the source, checked against the 1 kOhm drop."""
    time = waves["time"]
    probe = -float(np.interp(at, time, waves["i(vin_source)"]))
    drop = float(np.interp(at, time, waves["v(vin_source)"]) - np.interp(at, time, waves["v(vin)"]))
    if abs(probe - drop / INPUT_RESISTANCE) > 1e-8 + 0.01 * abs(probe):
        raise codes.CodeError(f"input probe reads {probe:.4g} A at {at:.4g} s but the 1 kOhm drop gives "
                              f"{drop / INPUT_RESISTANCE:.4g} A")
    return probe


def overrange(waves, conversions, vdd):
    """Pin voltage, clamp current, bootstrap top plate and vref of each clamp conversion."""
    time = waves["time"]
    figures = {}
    for conversion, (edge, _) in zip(conversions, sampling_edges(waves, conversions, vdd)):
        if conversion.role != "clamp":
            continue
        settled = edge - SETTLED_BEFORE_EDGE
        acquiring = (time >= edge - ACQUISITION) & (time <= edge)
        if not acquiring.any():
            raise codes.CodeError(f"no samples in the acquisition before {edge:.4g} s")
        figures[f"{conversion.label}_pin_v"] = float(np.interp(settled, time, waves["v(vin)"]))
        figures[f"{conversion.label}_inject_ua"] = 1e6 * input_current(waves, settled)
        figures[f"{conversion.label}_hold_inject_ua"] = 1e6 * input_current(waves, edge + HOLD_AFTER_EDGE)
        figures[f"{conversion.label}_boost_top_v"] = float(waves[f"v({BOOTSTRAP_TOP})"][acquiring].max())
        figures[f"{conversion.label}_vref_max_v"] = float(waves["v(vref)"][acquiring].max())
    return figures


def clamp_misses(conversions, results):
    """Clamp conversions whose code is not their own end of the range.

    A clamp has no offset to hide behind, so a miss of even 1 LSB counts, and the project's
    overrange row holds the count at zero.
    """
    if len(results) != len(conversions):
        raise codes.CodeError(f"{len(results)} codes for {len(conversions)} conversions")
    return sum(code != conversion.code for conversion, code in zip(conversions, results)
               if conversion.role == "clamp")


def recovery_error(results, expected, conversions, offset):
    """Worst error, offset removed, of the conversions that follow a clamp."""
    errors = [results[index] - expected[index] - offset for index in range(1, len(conversions))
              if conversions[index - 1].role == "clamp" and conversions[index].role != "clamp"]
    if not errors:
        raise codes.CodeError("no conversion follows a clamp")
    return max(errors, key=abs)


def fine_residues(waves, starts):
    """vtop - vhold before each fine decision of each conversion, in V."""
    time = waves["time"]
    difference = waves["v(xdut.xcore.vtop)"] - waves["v(xdut.xcore.vhold)"]
    residues = []
    for start in starts:
        reads = [start + cycle * PERIOD + RESIDUE_READ for cycle in FINE_CYCLES]
        if reads[-1] > time[-1]:
            raise codes.CodeError(f"the run ends before the fine decisions of the conversion at {start:.4g} s")
        residues.append([float(np.interp(at, time, difference)) for at in reads])
    return residues


def decisions(waves, starts, vdd):
    """The comparator's decisions of each conversion, coarse then fine, from the bits it left.

    A decision of 1 (vtop above vhold) clears the bit under test. The coarse bits are read in
    the transfer cycle and the fine bits in cycle 17, before the fine DAC returns.
    """
    time = waves["time"]
    found = []
    for start in starts:
        row = []
        for nodes, cycle in ((COARSE_BITS, 8), (FINE_BITS, 17)):
            at = start + cycle * PERIOD + PERIOD / 2
            if at > time[-1]:
                raise codes.CodeError(f"the run ends before cycle {cycle} of the conversion at {start:.4g} s")
            for node in nodes:
                volts = float(np.interp(at, time, waves[f"v({node})"]))
                if 0.3 * vdd < volts < 0.7 * vdd:
                    raise codes.CodeError(f"{node} at {volts:.3f} V at t = {at:.4g} s")
                row.append(0 if volts >= 0.5 * vdd else 1)
        found.append(row)
    return found


def read_model_residues(path, conversions):
    """The model's fine residues, in V, from its residue file: every decision of every conversion."""
    decisions = COARSE_DECISIONS + len(FINE_CYCLES)
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 2 or fields[0] != "residue":
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise codes.CodeError(f"{path}:{number}: not a residue line: {line!r}") from None
        if not math.isfinite(value):
            raise codes.CodeError(f"{path}:{number}: residue is {value}")
        values.append(value)
    if len(values) != decisions * len(conversions):
        raise codes.CodeError(f"{path}: {len(values)} residues for {len(conversions)} conversions "
                              f"of {decisions} decisions")
    return [values[index + COARSE_DECISIONS:index + decisions] for index in range(0, len(values), decisions)]


def residue_difference(conversions, transistor, predicted):
    """Worst signed difference, model less transistors, over the levels' fine residues, in V."""
    worst = None
    for conversion, measured, modelled in zip(conversions, transistor, predicted, strict=True):
        if conversion.role != "level":
            continue
        if len(measured) != len(modelled):
            raise codes.CodeError(f"{conversion.label}: {len(measured)} residues against {len(modelled)}")
        for value, model_value in zip(measured, modelled):
            difference = model_value - value
            if worst is None or abs(difference) > abs(worst):
                worst = difference
    if worst is None:
        raise codes.CodeError("no level to compare residues on")
    return worst


def lsb_at_comparator(parameters):
    """vtop - vhold for one LSB of the fine DAC, from the model's parameters, in V."""
    steps = blocks.model_steps(parameters)
    return steps["bf7"] * parameters["vref"] / 128 * (1 - parameters["hold_follows"])


def write_residues(path, conversions, residues):
    lines = [f"{conversion.label} " + " ".join(f"{value:.9f}" for value in values)
             for conversion, values in zip(conversions, residues)]
    Path(path).write_text("\n".join(lines) + "\n")


def compare_model(run_dir, conversions, results, residues, taken):
    """The model on the same levels with this corner's block runs: its own codes, then its fine
    residues along the transistors' decisions, so that one decision taken the other way near
    balance does not part the two searches."""
    work = run_dir / "model"
    work.mkdir(exist_ok=True)
    parameters = model.model_parameters(blocks.run_blocks(work), 1, False)
    levels = [conversion.volts for conversion in conversions]
    predicted = model.run_model(work, "levels", parameters, levels)
    for conversion, code in zip(conversions, predicted):
        print(f"model_{conversion.label} = {code}")
    differences = [model_code - code for conversion, code, model_code in zip(conversions, results, predicted)
                   if conversion.role == "level"]
    print(f"model_diff_signed_lsb = {max(differences, key=abs)}")
    print(f"model_diff_lsb = {max(abs(difference) for difference in differences)}")

    decision_file = work / "decisions.txt"
    decision_file.write_text("".join(" ".join(map(str, row)) + "\n" for row in taken))
    residue_file = work / "levels_residues.txt"
    followed = model.run_model(work, "followed", parameters, levels, residues=residue_file, decisions=decision_file)
    if list(map(int, followed)) != list(map(int, results)):
        raise codes.CodeError(f"the model along the transistors' decisions gave {followed}, not {results}")
    worst = residue_difference(conversions, residues, read_model_residues(residue_file, conversions))
    lsb = lsb_at_comparator(parameters)
    print(f"lsb_at_comparator_mv = {1e3 * lsb:.4f}")
    print(f"residue_diff_signed_mv = {1e3 * worst:.4f}")
    print(f"residue_diff_mv = {1e3 * abs(worst):.4f}")
    print(f"residue_diff_lsb = {abs(worst) / lsb:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in LISTS:
        print(f"usage: python3 -m donresi.convert {{{','.join(LISTS)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    if not LOGIC.is_file():
        print(f"convert: {LOGIC} is not built", file=sys.stderr)
        return 2

    conversions = read_levels(LISTS[bench], vref, vdd)
    waves_file = run_dir / "convert.txt"
    deck_file = run_dir / "convert.sp"
    deck_file.write_text(deck(conversions, header, netlist, waves_file))

    run = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=run_dir,
                         capture_output=True, text=True)
    (run_dir / "convert.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"convert: ngspice exited {run.returncode}, see {run_dir / 'convert.log'}", file=sys.stderr)
        return 1

    waves = read_wrdata(waves_file, SAVED)
    results = measure(waves, conversions, vdd)
    expected = [conversion.code for conversion in conversions]
    reference = [conversion.role for conversion in conversions].index("midscale")
    worst, offset = codes.worst_error(results, expected, reference)

    for conversion, code in zip(conversions, results):
        print(f"code_{conversion.label} = {code}")
    try:
        windows = lift.windows(waves["time"], waves["v(xdut.boost)"], waves["v(xdut.sample)"], 0.5 * vdd, LIFT_SETTLE)
        if len(windows) < len(conversions):
            raise lift.LiftError(f"{len(windows)} lifted acquisitions for {len(conversions)} conversions")
        lowest = lift.lowest_lift(waves["time"], waves[f"v({INPUT_GATES})"], waves["v(vin)"], windows)
    except lift.LiftError as error:
        print(f"convert: lift: {error}", file=sys.stderr)
        return 1
    print(f"lift_min_v = {lowest:.4f}")
    print(f"offset_lsb = {offset}")
    print(f"worst_signed_lsb = {worst}")
    print(f"error_lsb = {abs(worst)}")

    if bench == "overrange":
        for name, value in overrange(waves, conversions, vdd).items():
            print(f"{name} = {value:.4f}")
        print(f"clamp_misses = {clamp_misses(conversions, results)}")
        print(f"recovery_lsb = {abs(recovery_error(results, expected, conversions, offset))}")
        return 0

    starts = schedule(conversions)[0]
    try:
        residues = fine_residues(waves, starts)
        taken = decisions(waves, starts, vdd)
    except codes.CodeError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    write_residues(run_dir / "residues.txt", conversions, residues)
    (run_dir / "decisions.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in taken))
    try:
        compare_model(run_dir, conversions, results, residues, taken)
    except (blocks.BlockError, model.ModelError, codes.CodeError, ValueError, OSError) as error:
        print(f"convert: model comparison failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
