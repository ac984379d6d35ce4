"""Block runs on transistors that give the real-number model its parameters at one corner and sample.

Run by signoff through the model bench, or alone as `python3 -m donresi.blocks` in $SIGNOFF_DIR.
"""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from .array_weights import ArrayError, capacitances, subcircuit

ROOT = Path(__file__).resolve().parent.parent
COMPARATOR = ROOT / "spice" / "comparator.spice"

# model parameter: (bottom net, floating node it faces)
GROUPS = {
    "c_coarse2": ("bc3", "vtop"),
    "c_coarse1": ("bc2", "vtop"),
    "c_coarse0": ("bc1", "vtop"),
    "c_terminator": ("bc0", "vtop"),
    "c_fine7": ("bf7", "vtop"),
    "c_fine6": ("bf6", "vtop"),
    "c_fine5": ("bf5", "vtop"),
    "c_fine4": ("bf4", "vtop"),
    "c_fine3": ("bf3", "vx"),
    "c_fine2": ("bf2", "vx"),
    "c_fine1": ("bf1", "vx"),
    "c_fine0": ("bf0", "vx"),
}
BOTTOMS = [bottom for bottom, _ in GROUPS.values()]
PORTS = ["vtop", "vx", "vhold"]
ARRAY_PINS = ["vtop", "vx", "vhold", *BOTTOMS]
PARAMETERS = [*GROUPS, "c_bridge", "c_hold", "c_top_ground", "c_x_ground", "c_x_top",
              "vref", "vcm", "offset", "injection", "hold_follows", "hold_square", "noise_rms", "temperature"]

# The core's estimated wire loads between the array's pins and its neighbours (analog core netlist).
WIRES = {"vtop": "15f", "vhold": "10f", "vx": "2f", "bc3": "5f", "bc2": "5f", "bc1": "5f", "bc0": "5f"}

FEMTO = 1e-15
FREQUENCY = 100e3
# Ideal inductors tie the floating nodes to their DC level: a short at the operating point,
# about 10^9 times the node's impedance at FREQUENCY, and noiseless.
DC_INDUCTANCE = "1e9"

# Offset search: the decision against a step on the 32-unit plate after the reset opens, bisected
# over +-WINDOW at vtop. The clock falls 50 ns after the step, once the preamp has settled, and
# 0.2 ns steps are forced over the decision only, because coarser steps let the latch regenerate
# the wrong way near balance.
WINDOW = 16e-3
TRIALS = 11
OFFSET_PLATE = "bc3"
RELEASE = 1e-9
STEP_START = 10e-9
STEP_EDGE = 2e-9
CLOCK_FALL = 60e-9
DECISION_GRID = 0.2e-9
DECISION_SPAN = 30e-9
# The logic takes cmp on the next rising edge, 125 ns after the clock falls.
READ_EARLY = 160e-9
READ = 183e-9
# Two more trials step vtop by about the largest residue of a fine decision, either way, for
# the bend of vtop - vhold that the pair's common source gives.
WIDE_STEP = 40e-3

# The noise band runs from about the inverse of a few thousand conversions up to far above
# the preamp's output pole.
NOISE_START = 100.0
NOISE_STOP = 10e9

# The kit's models need ngspice's HSPICE compatibility, which signoff's .spiceinit selects.
COMPATIBLE = re.compile(r"compatibility modes selected:.*\bhs\b", re.I)
# largest spread of the preamp's balance and vcm between decks of one sample, V
SAME_SAMPLE = 10e-6
FAILURES = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                      r"not available|no such vector|could not find|failed", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TRIAL = re.compile(r"^trial\b.*$", re.M)
WIDE = re.compile(r"^wide\b.*$", re.M)


class BlockError(RuntimeError):
    pass


# Setting

def setting(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise BlockError(f"{name} is not set")
    return value


def number_setting(name):
    text = setting(name)
    try:
        return float(text)
    except ValueError:
        raise BlockError(f"{name} is not a number: {text!r}") from None


# Running ngspice

def run_deck(work_dir, name, text):
    """Runs one deck in batch mode and returns its output and the CPU seconds it took."""
    work_dir = Path(work_dir)
    deck = work_dir / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work_dir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run.stdout + run.stderr
    (work_dir / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {run.returncode}, see {work_dir / name}.log")
    check_log(log, name)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, cpu


def check_log(log, name):
    if not COMPATIBLE.search(log):
        raise BlockError(f"{name}: ngspice ran without HSPICE compatibility (ngbehavior=hsa); "
                         "run under signoff, or with SPICE_USERINIT_DIR set to its spice folder")
    failure = FAILURES.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:log.find("\n", failure.end())]
        raise BlockError(f"{name}: ngspice reports {line.strip()!r}")


def read_values(log, names, deck="deck"):
    """The `name = number` lines that `print` wrote, for exactly the names asked for."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{deck}: {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{deck}: {name} is {value}")
        if name in found:
            raise BlockError(f"{deck}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{deck}: no value printed for {', '.join(missing)}")
    return found


def read_trials(log, count, deck="offset"):
    """(plate step, early level, level, vtop step in uV, vtop - vhold in uV) of each offset trial, in order."""
    trials = []
    for line in TRIAL.findall(log):
        fields = line.split()
        if len(fields) != 7:
            raise BlockError(f"{deck}: garbled trial line {line!r}")
        try:
            index = int(float(fields[1]))
            values = tuple(float(field) for field in fields[2:])
        except ValueError:
            raise BlockError(f"{deck}: garbled trial line {line!r}") from None
        if index != len(trials) or not all(math.isfinite(value) for value in values):
            raise BlockError(f"{deck}: trial line out of order or not finite: {line!r}")
        trials.append(values)
    if len(trials) != count:
        raise BlockError(f"{deck}: {len(trials)} trials printed, {count} expected")
    return trials


# Decks

def preamble(title, header, netlist):
    return f"""* {title}
.include {header}
.include {netlist}
.include {COMPARATOR}

* supply and reference
vsupply vdd 0 {{vdd}}
vreference reference 0 {{vref}}
rreference reference vref 100
"""


def circuit():
    """Every instance with a mismatch draw, the same in every deck.

    ngspice draws each instance's mismatch in netlist order, so the decks list the same
    instances in the same order to see the same sample, and differ only in ideal sources.
    """
    wires = "\n".join(f"cwire_{net} {net} 0 {value}" for net, value in WIRES.items())
    return f"""* controls through kit buffers, clock through 500 Ohm
xbuf_reset reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_vcm_en vcm_en_in 0 0 vdd vdd vcm_en sky130_fd_sc_hd__buf_2
xbuf_sample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
rclock clock_source clock_pad 500
xbuf_clk clock_pad 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* array, reset switch, comparator with the core's load on cmp, bias
xarray {' '.join(ARRAY_PINS)} 0 cap_array
xreset vtop vhold vx vcm reset sample vdd 0 reset_switch
xcomparator vtop vhold clk compare en ibias cmp vdd 0 comparator
xcmp_load cmp 0 0 vdd vdd cmp_buffered sky130_fd_sc_hd__buf_2
xbias vref vcm ibias vcm_en pd vdd 0 bias

* wires between the array and its neighbours, the analog core's estimates
{wires}

* static controls
vpd pd 0 0
ven en 0 {{vdd}}
vcompare compare 0 {{vdd}}
"""


# The vcm source is on so that the operating point has a vcm, the reset and vx switches are
# off as in conversion, and the latch sits in reset.
DECISION_CYCLE = """* a decision cycle with the latch in reset
vreset_in reset_in 0 0
vvcm_en_in vcm_en_in 0 {vdd}
vsample_in sample_in 0 0
vclock clock_source 0 {vdd}
"""

# the preamp's balance and vcm at vtop = vhold = vcm, for the check that every deck drew the same sample
BALANCE = """let balance = v(xcomparator.outp) - v(xcomparator.outn)
let level = v(vcm)
print balance level"""


def capacitance_deck(header, netlist):
    sources = [f"v_{port} {port} 0 dc 0 ac 0" for port in PORTS]
    sources += [f"v_{bottom} {bottom} 0 dc 0 ac 0" for bottom in BOTTOMS]
    runs = []
    for port in PORTS:
        runs += [f"alter v_{port} acmag=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                 f"let omega = 2 * pi * {FREQUENCY:g}"]
        for node in [*PORTS, *BOTTOMS]:
            runs.append(f"let c_{port}_{node} = imag(v_{node}#branch) / omega")
        runs.append("print " + " ".join(f"c_{port}_{node}" for node in [*PORTS, *BOTTOMS]))
        runs.append(f"alter v_{port} acmag=0")
    newline = "\n"
    return preamble("Donresi model blocks: capacitance rows of vtop, vx and vhold", header, netlist) + f"""
{circuit()}
{DECISION_CYCLE}
* every array pin on its own source, vtop and vhold moved to vcm after the first operating point
{newline.join(sources)}

.control
set num_threads=1
set numdgt=10
op
let vcm_level = v(vcm)
alter v_vtop dc = vcm_level
alter v_vhold dc = vcm_level
op
{BALANCE}
{newline.join(runs)}
.endc
.end
"""


def floating_deck(header, netlist):
    sources = [f"v_{bottom} {bottom} 0 dc 0 ac 0" for bottom in BOTTOMS]
    runs = []
    for bottom in BOTTOMS:
        runs += [f"alter v_{bottom} acmag=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                 f"let top_{bottom} = real(v(vtop))",
                 f"let hold_{bottom} = real(v(vhold))",
                 f"print top_{bottom} hold_{bottom}"]
        if bottom == OFFSET_PLATE:
            runs += [f"let out_{bottom} = real(v(xcomparator.outp) - v(xcomparator.outn))",
                     f"print out_{bottom}"]
        runs.append(f"alter v_{bottom} acmag=0")
    newline = "\n"
    return preamble("Donresi model blocks: transfer to a floating vtop, and the preamp's noise",
                    header, netlist) + f"""
* KLU breaks .noise
.options sparse

{circuit()}
{DECISION_CYCLE}
* vtop, vhold and vx float, held at their DC levels by ideal inductors
ltop vtop vcm {DC_INDUCTANCE}
lhold vhold vcm {DC_INDUCTANCE}
lx vx 0 {DC_INDUCTANCE}
{newline.join(sources)}

.control
set num_threads=1
set numdgt=10
op
{BALANCE}
{newline.join(runs)}
alter v_{OFFSET_PLATE} acmag=1
noise v(xcomparator.outp, xcomparator.outn) v_{OFFSET_PLATE} dec 20 {NOISE_START:g} {NOISE_STOP:g}
let output_noise = onoise_total
print output_noise
.endc
.end
"""


def decision_grid():
    """PWL points that force a time point every DECISION_GRID over the decision."""
    points, time, level = [], CLOCK_FALL - 1e-9, 0
    while time < CLOCK_FALL + DECISION_SPAN:
        points.append(f"{time:.4e} {level}")
        time += DECISION_GRID
        level = 1 - level
    return " ".join(points)


def offset_deck(header, netlist, low, high, wide):
    bottoms = "\n".join(f"v_{bottom} {bottom} 0 0" for bottom in BOTTOMS if bottom != OFFSET_PLATE)
    plate = f"v_{OFFSET_PLATE} {OFFSET_PLATE} 0 pwl(0 0 {STEP_START:.4e} 0 {STEP_START + STEP_EDGE:.4e} 0)"
    release = f"pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 0.1e-9:.4e} 0)"
    before = STEP_START - 1e-9
    return preamble("Donresi model blocks: decision threshold at vtop after the reset opens",
                    header, netlist) + f"""
{circuit()}
* reset, vcm_en and sample fall together on the sampling edge, with the bridges' 100 ps edges
vreset_in reset_in 0 {release}
vvcm_en_in vcm_en_in 0 {release}
vsample_in sample_in 0 {release}

* clock high (latch in reset) until the decision
vclock clock_source 0 pwl(0 {{vdd}} {CLOCK_FALL:.4e} {{vdd}} {CLOCK_FALL + 2e-9:.4e} 0)

* time points for the decision
vgrid grid 0 pwl({decision_grid()})
rgrid grid 0 1k

* every bottom plate on vss, the 32-unit plate steps by the trial
{bottoms}
{plate}

.save v(cmp) v(vtop) v(vhold) v(vdd) v(vcm) v(xcomparator.outp) v(xcomparator.outn)

.control
set num_threads=1
set numdgt=10
op
{BALANCE}
destroy all
set low = {low:.9e}
set high = {high:.9e}
set index = 0
while $index < {TRIALS}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter @v_{OFFSET_PLATE}[pwl] = [ 0 0 {STEP_START:.4e} 0 {STEP_START + STEP_EDGE:.4e} $middle ]
  tran 0.2n {READ + 1e-9:.4e} 0 1n
  let vhalf = v(vdd)[0] / 2
  meas tran early find v(cmp) at={READ_EARLY:.4e}
  meas tran decided find v(cmp) at={READ:.4e}
  meas tran top_before find v(vtop) at={before:.4e}
  meas tran top_after find v(vtop) at={CLOCK_FALL:.4e}
  meas tran hold_after find v(vhold) at={CLOCK_FALL:.4e}
  let top_step = 1e6 * (top_after - top_before)
  let difference = 1e6 * (top_after - hold_after)
  echo "trial $index $middle $&early $&decided $&top_step $&difference"
  if decided > vhalf
    set high = $middle
  else
    set low = $middle
  end
  let next = $index + 1
  set index = "$&next"
  destroy all
end

foreach step {-wide:.9e} {wide:.9e}
  alter @v_{OFFSET_PLATE}[pwl] = [ 0 0 {STEP_START:.4e} 0 {STEP_START + STEP_EDGE:.4e} $step ]
  tran 0.2n {CLOCK_FALL + 1e-9:.4e} 0 1n
  meas tran top_before find v(vtop) at={before:.4e}
  meas tran top_after find v(vtop) at={CLOCK_FALL:.4e}
  meas tran hold_after find v(vhold) at={CLOCK_FALL:.4e}
  let top_step = 1e6 * (top_after - top_before)
  let difference = 1e6 * (top_after - hold_after)
  echo "wide $step $&top_step $&difference"
  destroy all
end
.endc
.end
"""


# Model equations

def model_steps(parameters):
    """Step of vtop for a 1 V step on each bottom net, from the model's charge equations."""
    coupling = parameters["c_bridge"] + parameters["c_x_top"]
    top_total = (sum(parameters[name] for name, (_, node) in GROUPS.items() if node == "vtop")
                 + parameters["c_top_ground"] + coupling)
    x_total = (sum(parameters[name] for name, (_, node) in GROUPS.items() if node == "vx")
               + parameters["c_x_ground"] + coupling)
    determinant = top_total * x_total - coupling * coupling
    steps = {}
    for name, (bottom, node) in GROUPS.items():
        charge = parameters[name]
        if node == "vtop":
            steps[bottom] = x_total * charge / determinant
        else:
            steps[bottom] = coupling * charge / determinant
    return steps


# Capacitance rows

def maxwell_rows(values):
    """Rows of the Maxwell capacitance matrix (F) of vtop, vx and vhold over every array pin."""
    nodes = [*PORTS, *BOTTOMS]
    rows = np.zeros((len(PORTS), len(nodes)))
    for row, port in enumerate(PORTS):
        for column, node in enumerate(nodes):
            # ngspice's branch current runs into the source's positive pin
            rows[row, column] = -values[f"c_{port}_{node}"]
    for row, port in enumerate(PORTS):
        if rows[row, row] <= 0:
            raise BlockError(f"{port} has no capacitance of its own: {rows[row, row]:.4g} F")
    return rows, nodes


def eliminate_hold(rows, nodes):
    """vtop and vx rows once vhold floats, as it does through a conversion."""
    hold = PORTS.index("vhold")
    kept = [PORTS.index("vtop"), PORTS.index("vx")]
    reduced = rows[kept] - np.outer(rows[kept, hold], rows[hold]) / rows[hold, hold]
    columns = [index for index, node in enumerate(nodes) if node != "vhold"]
    return reduced[:, columns], [nodes[index] for index in columns]


def array_wiring(netlist_text, first, second):
    """Extracted capacitance (F) between two of the array's nets; zero for the schematic."""
    try:
        _, body = subcircuit(netlist_text)
        return capacitances(body)[frozenset((first, second))]
    except ArrayError as error:
        raise BlockError(f"array netlist: {error}") from None


def capacitance_parameters(values, x_top_wiring):
    """Model capacitances in fF from the AC rows.

    vhold is eliminated first, because it floats through a conversion and follows vtop through
    the preamp's pair, so c_top_ground is what remains of vtop's total once vhold floats. The
    model only uses c_bridge + c_x_top: c_x_top is the extracted wiring between vx and vtop and
    c_bridge the rest, the bridge unit itself. c_hold is vhold's whole row with vtop held.
    """
    rows, nodes = maxwell_rows(values)
    reduced, kept = eliminate_hold(rows, nodes)
    top, x = 0, 1

    def coupling(row, node):
        return -reduced[row, kept.index(node)] / FEMTO

    parameters = {}
    for name, (bottom, node) in GROUPS.items():
        parameters[name] = coupling(top if node == "vtop" else x, bottom)
    top_to_x = coupling(top, "vx")
    x_to_top = coupling(x, "vtop")
    shared = (top_to_x + x_to_top) / 2
    parameters["c_x_top"] = x_top_wiring / FEMTO
    parameters["c_bridge"] = shared - parameters["c_x_top"]
    top_groups = sum(parameters[name] for name, (_, node) in GROUPS.items() if node == "vtop")
    x_groups = sum(parameters[name] for name, (_, node) in GROUPS.items() if node == "vx")
    parameters["c_top_ground"] = reduced[top, kept.index("vtop")] / FEMTO - top_groups - shared
    parameters["c_x_ground"] = reduced[x, kept.index("vx")] / FEMTO - x_groups - shared
    parameters["c_hold"] = rows[PORTS.index("vhold"), nodes.index("vhold")] / FEMTO
    for name, value in parameters.items():
        if name != "c_x_top" and value <= 0:
            raise BlockError(f"{name} comes out at {value:.4g} fF")

    return parameters, {"c_top_hold_ff": values["c_vtop_vhold"] / FEMTO}


# Offset

def offset_threshold(trials, low, high, vdd):
    """Step of the plate at which the decision turns, and the bracket's width.

    Each trial's decision is read back from its level, checked against the early read, and the
    trial sequence must be the bisection those decisions give.
    """
    for step, early, level, *_ in trials:
        if step < low - 1e-12 or step > high + 1e-12:
            raise BlockError(f"trial step {step:.6g} V outside {low:.6g} .. {high:.6g} V")
        if abs(level - vdd / 2) < 0.3 * vdd or (early > vdd / 2) != (level > vdd / 2):
            raise BlockError(f"latch unresolved at a plate step of {step:.6g} V ({early:.4g} then {level:.4g} V)")
        middle = (low + high) / 2
        if not math.isclose(step, middle, rel_tol=1e-5, abs_tol=1e-9 * (high - low)):
            raise BlockError(f"trial step {step:.9g} V is not the bisection's {middle:.9g} V")
        if level > vdd / 2:
            high = step
        else:
            low = step
    ones = [step for step, _, level, *_ in trials if level > vdd / 2]
    zeros = [step for step, _, level, *_ in trials if level <= vdd / 2]
    if not ones or not zeros:
        raise BlockError("every trial gave the same decision, so the threshold lies outside the window")
    return (low + high) / 2, high - low


def transient_step(trials):
    """vtop's small-signal step for 1 V on the plate, from a quadratic fit over every trial.

    The pair's capacitance bends the step by a few hundredths of a percent per millivolt, so the
    fit's linear term is what compares with the AC figure, and its constant takes up vtop's drift
    after the release.
    """
    steps = np.array([step for step, *_ in trials])
    tops = np.array([1e-6 * trial[3] for trial in trials])
    if len(set(steps)) < 3:
        raise BlockError("fewer than three distinct trial steps to fit vtop's transient step")
    _, slope, _ = np.polyfit(steps, tops, 2)
    return slope


def read_wide(log, deck="offset"):
    """(plate step, vtop step in uV, vtop - vhold in uV) of the two wide trials."""
    wide = []
    for line in WIDE.findall(log):
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            values = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise BlockError(f"{deck}: garbled wide trial line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BlockError(f"{deck}: wide trial not finite: {line!r}")
        wide.append(values)
    if len(wide) != 2 or not wide[0][0] < 0 < wide[1][0]:
        raise BlockError(f"{deck}: expected a wide trial below and one above zero, found {len(wide)}")
    return wide


def hold_square(trials, wide, plate_step):
    """Bend of vtop - vhold against vtop's step, in 1/V, from the wide trials either side of zero.

    The pair's common source rises with the square of its input difference and pulls both
    plates through the gates, so vtop - vhold grows by this times the square of vtop's step.
    """
    (low, _, below), (high, _, above) = wide
    if not math.isclose(-low, high, rel_tol=1e-6):
        raise BlockError(f"wide trials at {low:.6g} and {high:.6g} V are not symmetric")
    centre = 1e-6 * trials[0][-1]
    if trials[0][0] != 0:
        raise BlockError(f"the first trial steps the plate by {trials[0][0]:.6g} V, not zero")
    return (1e-6 * (above + below) - 2 * centre) / (2 * (plate_step * high) ** 2)


def injection(trials):
    """vtop - vhold just before the decision with the plate held still, in V.

    The bisection's first trial sits at the window's centre, a plate step of zero, so this is
    what the reset leaves on the pair by the time of a decision.
    """
    step, *_, difference = trials[0]
    if step != 0:
        raise BlockError(f"the first trial steps the plate by {step:.6g} V, not zero")
    return 1e-6 * difference


def same_sample(balances):
    """Every deck must show the same preamp balance and vcm, or the decks drew different mismatch."""
    for name in ("balance", "level"):
        readings = {deck: values[name] for deck, values in balances.items()}
        if max(readings.values()) - min(readings.values()) > SAME_SAMPLE:
            raise BlockError(f"the decks drew different mismatch: {name} reads {readings}")


# Entry

def run_blocks(work_dir, figures=None):
    """Runs the block decks in work_dir and returns the model parameters by their plusarg names.

    figures, if given, receives the diagnostic figures: the model's step against the AC transfer
    and the transient, the share of vtop's step that vhold follows, the preamp's gain from vtop,
    the offset search's resolution and each run's CPU seconds.
    """
    work_dir = Path(work_dir)
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    for path in (header, netlist, COMPARATOR):
        if not Path(path).is_file():
            raise BlockError(f"{path}: no such file")
    vdd = number_setting("SIGNOFF_VDD")
    temperature = number_setting("SIGNOFF_TEMP")
    vref = number_setting("SIGNOFF_VREF")
    figures = {} if figures is None else figures
    cpu = {}

    # capacitance rows
    names = ["balance", "level"] + [f"c_{port}_{node}" for port in PORTS for node in [*PORTS, *BOTTOMS]]
    log, cpu["capacitance"] = run_deck(work_dir, "capacitance", capacitance_deck(header, netlist))
    values = read_values(log, names, "capacitance")
    wiring = array_wiring(Path(netlist).read_text(), "vx", "vtop")
    parameters, extra = capacitance_parameters(values, wiring)
    parameters["vref"] = vref
    parameters["vcm"] = values["level"]
    parameters["temperature"] = temperature + 273.15
    steps = model_steps(parameters)

    # transfer to a floating vtop, noise
    names = ["balance", "level", "output_noise", f"out_{OFFSET_PLATE}"]
    names += [f"{node}_{bottom}" for bottom in BOTTOMS for node in ("top", "hold")]
    log, cpu["floating"] = run_deck(work_dir, "floating", floating_deck(header, netlist))
    floating = read_values(log, names, "floating")
    plate_step = steps[OFFSET_PLATE]
    top_step = floating[f"top_{OFFSET_PLATE}"]
    hold_step = floating[f"hold_{OFFSET_PLATE}"]
    gain = floating[f"out_{OFFSET_PLATE}"] / top_step
    parameters["hold_follows"] = hold_step / top_step
    # noise on vtop - vhold, where the model's comparator reads it
    parameters["noise_rms"] = floating["output_noise"] / abs(floating[f"out_{OFFSET_PLATE}"] / (top_step - hold_step))

    # offset at vtop
    low, high = -WINDOW / plate_step, WINDOW / plate_step
    log, cpu["offset"] = run_deck(work_dir, "offset", offset_deck(header, netlist, low, high, WIDE_STEP / plate_step))
    same_sample({"capacitance": values, "floating": floating,
                 "offset": read_values(log, ["balance", "level"], "offset")})
    trials = read_trials(log, TRIALS)
    threshold, width = offset_threshold(trials, low, high, vdd)

    # The model releases vtop - vhold at the injection and moves it by (1 - hold_follows) of
    # each vtop step, so its comparator offset on vtop - vhold puts the decision at the same
    # vtop step as the bisection found.
    parameters["injection"] = injection(trials)
    parameters["hold_square"] = hold_square(trials, read_wide(log), plate_step)
    parameters["offset"] = -(parameters["injection"] + (1 - parameters["hold_follows"]) * plate_step * threshold)
    figures["offset_at_vtop"] = -plate_step * threshold

    figures["step_error_worst_pct"] = 100 * max(abs(steps[bottom] / floating[f"top_{bottom}"] - 1)
                                                for bottom in BOTTOMS)
    figures["step_error_transient_pct"] = 100 * (transient_step(trials) / plate_step - 1)
    figures.update(extra)
    figures["preamp_gain_at_vtop"] = gain
    figures["offset_resolution_mv"] = 1e3 * plate_step * width
    figures.update({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})

    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BlockError(f"no value for {', '.join(missing)}")
    return {name: parameters[name] for name in PARAMETERS}


def print_parameters(parameters, figures):
    for name, value in parameters.items():
        if name == "noise_rms":
            # ngspice's devices are silent in a transient, so the noise is a .noise estimate
            name = "noise_rms_estimate"
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    figures = {}
    try:
        parameters = run_blocks(setting("SIGNOFF_DIR"), figures)
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print_parameters(parameters, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
