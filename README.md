# Donresi

Donresi is a 10-bit, 200 kS/s two-step charge-redistribution ADC for SKY130 (sky130A), meant
as the sensor input channel of an industrial or automotive controller. It converts 0 to 1.2 V
against a 1.2 V reference from one 1.62 to 1.98 V supply over −40 to 125 C. A 3-bit coarse
capacitor array samples the input and makes a truncating estimate, and a redundant 8-bit
split-capacitor DAC on the same top plate then converts the residue over −64 to +191 LSB, so
coarse errors under half a step need no correction table. The logic combines the two as
`code = 128 · coarse + fine − 64`, clamped to 0 … 1023.

Every switch, driver and comparator is built from transistors of the kit, and the benches
bring the reference, the 4 MHz clock and the input in through real source impedances. The
design, its timing and what changed from the discrete original are in
[doc/datasheet.rst](doc/datasheet.rst).

```
 vin ─1k─┤ sample_gate: 4 bootstrapped gates ├─ bottoms of 32u 16u 8u 8u ─┐
                   coarse_switch ×8 (vref/vss) ─┘                         │
 vref ─100Ω─┬─ decap     fine_switch ×4 ─ bottoms of 8u 4u 2u 1u ──────────┼─ vtop ──┐
            │            fine_switch ×4 ─ 8u 4u 2u 1u ─ vx ─[1u bridge]────┘         │   ┌────────┐   ┌───────────┐
            │                                                                       ├───┤ preamp ├───┤ strongarm ├─ cmp
            └──────── reset_switch: vtop ↔ vhold → vcm; vx → vss                    │   └────────┘   └───────────┘
 bias: vcm ≈ vdd/3 (34 kΩ while enabled), preamp current, power-down    vhold (32u) ┘
 clk ─500Ω─ clkbuf ─ dlclkp (pd) ─┬─ logic (d_cosim, or kit cells in the power benches) ─ kit buffers ─ controls
 rst_n, pd ───────────────────────┘                                                └─ data[9:0], valid
```

## Results

Figures come from the CI runs of commits 6a242d1 and 07ce657, which gave the same figures (`.ci/run` in a clean clone, summary of the second in
`doc/runs/ci_signoff.txt`), unless the row names a make target or another run. The capacitor array is drawn
(`layout/cap_array.tcl`) and every bench simulates its Magic extraction (capacitance, every
unit its own device); the other cells are schematics netlisted from xschem, with junction
areas and estimated wire loads between the cells.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| conversion_typical | ≤ 2 LSB at tt | 0 LSB (every code exact, mid-scale included) | convert bench, extracted array | met |
| conversion | ≤ 2 LSB at every corner, extracted array | 0 at tt and ss_cold (every code exact), 1 at ff_hot (mid-scale and every level one low but 895) | convert bench, extracted array | met |
| overrange (project) | 0 clamp misses | 0 at every corner (1.25 V, 0.3 V below vss, vdd) | overrange bench, extracted array | met |
| recovery (project) | ≤ 2 LSB after each clamp and a power-down | 0 at every corner | overrange bench, extracted array | met |
| bootstrap_lift, bootstrap_lift_overrange (project) | ≥ 1.2 V lifted gate above the input | 1.44 / 1.41 V at tt, 1.32 / 1.30 V at ss_cold, 1.36 / 1.33 V at ff_hot | convert and overrange benches, Gear integration | met |
| bootstrap_lift_mismatch (project) | ≥ 1.2 V in every one of 20 mismatch samples, every corner | 1.43 V at tt, 1.30 V at ss_cold, 1.29 V at ff_hot (lowest sample); before the start was mended, 7 of 20 samples at ss_cold lost the lift (`doc/runs/bootstrap_mismatch.txt`) | bootstrap bench, two acquisitions from power-up, Gear integration | met |
| residue_agreement (project) | ≤ 0.5 LSB at the comparator | 0.13 LSB at tt (0.08 mV), 0.20 at ss_cold (0.13 mV), 0.22 at ff_hot (0.12 mV); the model with no parameters missed it by 37 LSB on the design before the mended start (`doc/runs/residue_nominal_model.txt`) | convert bench with the model along the transistors' decisions | met |
| model_agreement | ≤ 1 LSB | 0 at tt and ss_cold, 1 LSB at ff_hot | convert bench with the model | met |
| offset | \|mean\| + 3σ ≤ 12 mV, 20 seeds | 6.49 mV at tt (mean −0.62 mV, σ 1.96 mV, each sample to a quarter LSB); 5.97 mV at ss_cold and 8.41 mV at ff_hot by `make offset-corners` | offset bench, extracted array | met; 8 mV design target missed at ff_hot, in `signoff/pending` |
| comparator_delay | ≤ 20 ns at 1.2 mV, ss_cold, −40 and 125 C | 9.6 ns; 17.7 ns at 0.34 mV (`delay_0p34mv_ns`) | comparator bench, extracted array as its load | met |
| input_settling | ≤ 0.5 LSB, ss_cold, −40 and 125 C | 0.16 LSB at 125 C, 0.09 at −40 C (worse of the up step from vss and the down step from code 110) | settling bench, extracted array | met |
| power | ≤ 200 µW at tt | 47.5 µW, of which the logic 3.6 µW; 2.75 pC from vref per conversion | power bench, extracted array, logic as kit cells | met |
| power_target (project) | ≤ 50 µW at tt | 47.5 µW (attempts in `doc/runs/power_attempts.txt`) | power bench | met |
| powerdown_current (stretch) | ≤ 2 µA at 125 C | 0.95 µA at ff_hot | powerdown bench, extracted array, logic as kit cells | met |
| gate_oxide_in_range (project) | ≤ 1.95 V, 1.2 V input, tt and ss_cold | 1.89 V at tt, 1.72 V at ss_cold | gate-stress bench, extracted array | met with a 1.2 V input. Inputs below mid-scale miss it at tt (see `gate_oxide`). |
| gate_oxide (project) | ≤ 1.95 V, every input, every corner | 1.91 V at tt, 1.76 V at ss_cold, 2.14 V at ff_hot | gate-stress bench, extracted array | met at ss_cold. Missed at tt, where every input below mid-scale exceeds the limit for under a nanosecond at the terminator's vss device when bit 2 clears. The gate-stress bench holds bit 2 set and does not show it. Out of reach at ff_hot, where the 1.98 V supply is above the limit, in `signoff/pending` |
| array_bit_weight (array) | ≤ 0.3 LSB at every corner | 0.065 LSB at tt, 0.055 at ss_cold, 0.077 at ff_hot | `signoff run signoff/array.toml`, extracted layout | met |
| array_fine_step, array_vtop_coupling, array_vhold_coupling (array, project) | ≤ 0.15 LSB, ≤ 0.1 fF, ≤ 0.05 fF | 0.060 LSB, 0.090 fF, 0 fF (worst corner) | `signoff run signoff/array.toml`, extracted layout | met |
| array_area (stretch) | reported | 8824.6 µm² (118.65 × 74.3 µm) | drawn array | reported |
| model_dnl, model_missing_codes | ±0.9 LSB, no missing codes, 20 seeds | 0.44 LSB worst (ff_hot); no missing code | model bench, block runs on the extracted array | met |
| model_sndr | ≥ 56 dB near Nyquist | 58.1 dB worst (ff_hot), 59.3 dB at tt | model bench, block runs on the extracted array | met |
| model_sndr_typical (stretch) | ≥ 58 dB at tt | 59.3 dB | model bench | met |
| logic_bench, logic_checks, logic_reset | 0 failures in ≥ 1024, no unknown output | 0 in 1264, 0 unknown | logic bench (Verilator, Icarus) | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, ≥ 0, ≥ 0 | 0, 98.9 ns, 0.20 ns | OpenROAD flow, sky130hd | met |

With the power row and the model's worst SNDR at tt (59.27 dB, ENOB 9.55), both from the CI run,
the Walden figure of merit is 47.5 µW / (2^9.55 × 200 kS/s) = 316 fJ/step, against 685 fJ/step
before the equalising reset and the weaker vcm divider.

In most benches the logic runs inside ngspice through d_cosim and draws no supply current. The
power and power-down benches simulate it instead as Yosys synthesised it onto sky130_fd_sc_hd
(`make logic` writes `build/logic/donresi_logic.spice`), on the kit's transistors and on a supply
source of its own, so their figures include it and print its share (`logic_uw`,
`logic_current_ua`). The power bench also prints the strobe period and the last code (5 µs and
512 at tt) and gives no power figure when the logic runs wrong. The model bench
repeats its block runs at every corner and sample: the capacitances on vtop, vx and vhold
from `.ac`, the offset at vtop by a bisection after reset opens, and the comparator's noise,
an estimate from `.noise` (0.082 mV rms at vtop at tt, 0.076 at ss_cold, 0.098 at ff_hot, first sample of the CI run)
because ngspice's devices are silent in a transient. Its sine carries the input path's
sampling error as fitted by `make sampling-error`. `make offset-corners` and `make offset-blocks`
were run on this design (`doc/runs/offset_corners.txt`, `doc/runs/offset_blocks.txt`). The records
from `make crossings`, `make sampling-error` and `make ron-sweep` were made before the equalising
reset, the resized bridge, the preamp's earlier turn-on, the mended input-gate start and the
2.4 µA bias, and were not rerun on this design. At the three crossings recorded in
`doc/runs/crossings.txt` (`make crossings`, extracted array, earlier design) every row then held:
every conversion within 1 LSB, comparator delay at most 10.0 ns, settling error at most
0.17 LSB, power-down current at most 1.42 µA (crossings run with the logic in d_cosim, so without it). That figure comes from ff transistors at 1.62 V and 125 C, where about 1 µA leaves vref through the coarse switches' vref devices, whose gates the follower lifts only to about vref there. The offset attempts are in
`doc/runs/offset_attempt_*.txt` (earlier design) and `doc/runs/offset_attempts_ff_hot.txt`, the block runs in `doc/runs/offset_blocks.txt` and the
top-plate leakage in `doc/runs/leakage_ff_hot.txt`. What is still open, and why, is listed in
`signoff/pending`, which CI prints at the end of every run.

## Use

`signoff` is the project's sign-off tool and must be installed on the machine (it is not part
of this repository). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | Builds the netlists, the logic and the array, then runs the convert bench at tt and prints its codes |
| `make check` | What CI runs: build, pytest, `signoff run` on each configuration in `signoff/`, and the pending list |
| `make layout` | Draws the capacitor array in Magic into `build/layout/` |
| `make figures` | Draws the array's layout plot in `doc/figures/` |
| `make ron-sweep` | Sweeps the input path's on-resistance at ss_cold, −40 and 125 C, into `doc/runs/` |
| `make leakage` | Holds the search still after sampling at ff_hot and records the drift of vtop − vhold, into `doc/runs/` |
| `make offset-corners` | Runs the offset bench with 20 mismatch samples at tt, ss_cold and ff_hot, into `doc/runs/` (`OFFSET_JOBS` sets the parallel runs) |
| `make offset-blocks` | Runs the comparator, its preamp and latch alone and the reset injection with 20 mismatch samples, then the attenuation, into `doc/runs/` |
| `make sampling-error` | Runs the sampling error bench at twelve phases of a near-Nyquist sine at tt, ss_cold and ff_hot, fits each corner, into `doc/runs/` and `model/sampling_error.txt` |
| `make residue-nominal` | Runs the convert bench at tt, then compares its residues with the model run with no parameters, into `doc/runs/` |
| `make crossings` | Runs the comparator, settling, power-down, convert and overrange benches at three crossings of the ranges (ff at 1.62 V and 125 C; ss transistors with low-resistance, low-capacitance passives at 1.62 V and −40 C; ff transistors with high passives at 1.98 V and 125 C), into `doc/runs/` |

They need the tools of a SKY130 analog machine on the PATH (ngspice 45 with d_cosim and
vlnggen, xschem, Magic, Verilator, Icarus, OpenROAD-flow-scripts in `$FLOW_HOME`) and the kit in
`$PDK_ROOT`. `.ci/run` installs the Python and Debian packages it needs itself. Every package
the project names is served, so none was replaced.

Measured on the 8-core development machine: `.ci/run` of commit 07ce657 in a clean clone, with
nothing else running, took 26.7 minutes of wall time and 176 CPU-minutes (that of 6a242d1, the
same design, 30.9 minutes and 178 CPU-minutes while a two-run `make offset-blocks` shared the
machine). A 2-core machine therefore needs about 90 minutes, inside CI's 120-minute limit with
little to spare. The largest items are the offset bench (20 samples of four conversions each, about 115 s of CPU a
sample), the power bench with the logic on transistors (about 16 CPU-minutes), the convert
and overrange benches with Gear integration, and the bootstrap bench (60 mismatch runs, about
12 CPU-minutes). Alone on one core the convert and overrange
benches took about 250 s each at tt before the Gear integration, and a sample_gate run put its
cost at about a third more. The convert bench at ss_cold with Gear and 0.2 ns steps took 1072 s
(`doc/runs/convert_gear_ss_cold.txt`). The earlier records of the make targets took:
`make offset-corners` 139 CPU-minutes and 21 minutes of wall time with 8 parallel runs (this design), `make offset-blocks` 28 CPU-minutes, `make crossings` 16 minutes
of wall time with 4 parallel runs, `make leakage` 1.2 minutes, `make sampling-error` 101
CPU-minutes.

## Instantiating the IP

The top level is the subcircuit `donresi` in `spice/donresi.spice`:

```
xadc vin vref clk rst_n pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vdd_logic vss donresi
```

| Pin | Direction | Description |
|---|---|---|
| vin | analog in | 0 to 1.2 V, driven through about 1 kΩ |
| vref | analog in | 1.2 V, feeds only the DAC switches and the on-chip decoupling |
| clk | in | 4 MHz, 50% duty |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down |
| data9 … data0 | out | code, MSB first |
| valid | out | one-cycle strobe in cycle 17 |
| vdd | supply | 1.62 to 1.98 V, analog and boundary cells |
| vdd_logic | supply | the logic's own supply pin, tied to vdd on chip; it draws nothing when the logic runs in d_cosim |
| vss | supply | ground |

A deck reads, in this order:

1. the kit's models, for example `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, and the
   kit's sky130_fd_sc_hd cell netlist (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`);
2. the leaf cells: `build/xschem/*.spice` after `make netlist`, or the `cells.spice` that signoff writes
   into every run folder, which holds the extracted array in place of its schematic;
3. `spice/comparator.spice` and `spice/donresi_core.spice`;
4. one logic view: `spice/donresi_logic_cosim.spice` with the models `donresi_cosim` (d_cosim on
   `build/logic/donresi_cosim.so`), `donresi_in` and `donresi_out` defined in the deck, as in
   `benches/offset.sp`, or `build/logic/donresi_logic.spice` (the logic on kit cells, from `make logic`);
5. `spice/donresi.spice`.

`benches/offset.sp` is the shortest complete example.

## Runs and their output

`signoff sim signoff/donresi.toml BENCH --corner CORNER` writes each run into
`build/signoff/donresi.sim.BENCH/spec/BENCH/CORNER/`, and a mismatch run into `…/CORNER_sample_N/`.
The folder holds the deck or the command's decks (`convert.sp`, `run.sp`), ngspice's log, the figures the run
printed (`command.log` or `post.log`) and its waveforms as an ngspice `wrdata` table (`convert.txt`,
`offset.txt`, one column a saved node). The convert bench also leaves `residues.txt` and its model
folder there. The next run of the same bench empties the folder, so copy what is worth keeping.
`make run` is the convert bench at tt: about 5 to 6 minutes on one core after the build (250 s before the convert bench took Gear integration, which added about a third), silent until the run ends.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics. `cap_array.sch` is typed out by `gen_cap_array.py` beside it. `sample_gate.sch`, `reset_switch.sch` and the device entries of `strongarm.sch` were first typed out from device tables by scratch scripts that were not kept, and are edited as schematics. The other cells are hand-written. |
| `spice/` | Hand-written levels above the leaves: comparator, analog core, top level, the logic through d_cosim |
| `rtl/` | Logic in SystemVerilog and its d_cosim wrapper |
| `logic/` | Make rules and the Yosys script that maps the logic onto sky130_fd_sc_hd |
| `model/` | Real-number SystemVerilog model |
| `benches/` | ngspice decks for signoff |
| `donresi/` | Python measurement code of the benches |
| `layout/` | Magic Tcl script that draws the capacitor array |
| `scripts/` | Logic bench, flow and plotting scripts |
| `flow/` | OpenROAD-flow-scripts configuration |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, bench inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | Datasheet, design review, failure notes and recorded runs |
