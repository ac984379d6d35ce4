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
            └──────── reset_switch: vtop, vhold → vcm; vx → vss                     │   └────────┘   └───────────┘
 bias: vcm ≈ vdd/3 (≤ 5 kΩ while enabled), preamp current, power-down   vhold (32u) ┘
 clk ─500Ω─ clkbuf ─ dlclkp (pd) ─┬─ logic (SystemVerilog in d_cosim) ─ kit buffers ─ controls
 rst_n, pd ───────────────────────┘                                                └─ data[9:0], valid
```

## Results

Figures come from one `signoff run signoff/donresi.toml` on the development machine, the
same command that CI runs. No
block is drawn yet, so every transistor figure is from the schematics (leaf cells netlisted
from xschem, with junction areas and estimated wire loads), never from an extracted layout.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| conversion_typical | ≤ 2 LSB at tt | 0 LSB (all eleven codes exact) | convert bench, schematic | met |
| conversion | ≤ 2 LSB at every corner, extracted array | 0 LSB at tt, ss_cold and ff_hot | convert bench, schematic | met on the schematic; the array is not drawn yet |
| offset | \|mean\| + 3σ ≤ 12 mV, 20 seeds | 8.0 mV | offset bench, schematic, tt | met |
| comparator_delay | ≤ 20 ns at 1.2 mV, ss_cold, −40 and 125 C | 3.3 ns | comparator bench, schematic | met |
| input_settling | ≤ 0.5 LSB, ss_cold, −40 and 125 C | 0.12 LSB | settling bench, schematic | met |
| power | ≤ 200 µW at tt | 76 µW, logic not included | power bench, schematic | met |
| powerdown_current (stretch) | ≤ 2 µA at 125 C | 0.73 µA at ff_hot, logic not included | powerdown bench, schematic | met |
| model_dnl, model_missing_codes | ±0.9 LSB, no missing codes, 20 seeds | none | model bench | not built |
| model_sndr | ≥ 56 dB near Nyquist | none | model bench | not built |
| model_sndr_typical (stretch) | ≥ 58 dB at tt | none | model bench | not built |
| model_agreement | ≤ 1 LSB | none | convert bench with the model | not built |
| logic_bench, logic_checks, logic_reset | 0 failures in ≥ 1024, no unknown output | 0 in 1264, 0 unknown | logic bench (Verilator, Icarus) | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, ≥ 0, ≥ 0 | 0, 99.2 ns, 0.19 ns | OpenROAD flow, sky130hd | met |
| array_area (stretch) | reported | none | array layout | not built |

The logic runs inside ngspice through d_cosim and draws no supply current, so the power figure
covers the analog blocks and the kit cells at the logic boundary only. The comparator's noise
is an estimate from `.noise`, about 0.12 mV rms at vtop at tt, because ngspice's devices are
silent in a transient. At the three crossings recorded in `doc/runs/crossings.txt` (schematic,
`make crossings`) every row above still holds: all eleven codes exact, comparator delay at
most 3.4 ns, settling error at most 0.16 LSB, power-down current at most 0.73 µA. What is
still open, and why, is listed in `signoff/pending`, which CI prints at the end of every run.

## Use

`signoff` is the project's sign-off tool and must be installed on the machine (it is not part
of this repository). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | Builds the netlists and the logic, then converts the eleven inputs of `tests/cases/convert_levels.txt` at tt and prints the codes |
| `make check` | What CI runs: build, pytest, `signoff run` on each configuration in `signoff/`, and the pending list |
| `make ron-sweep` | Sweeps the input path's on-resistance at ss_cold, −40 and 125 C, into `doc/runs/` |
| `make crossings` | Runs the comparator, settling, power-down and convert benches at three crossings of the ranges (ff at 1.62 V and 125 C; ss transistors with low-resistance, low-capacitance passives at 1.62 V and −40 C; ff transistors with high passives at 1.98 V and 125 C), into `doc/runs/` |

Both need the tools of a SKY130 analog machine on the PATH (ngspice 45 with d_cosim and
vlnggen, xschem, Verilator, Icarus, OpenROAD-flow-scripts in `$FLOW_HOME`) and the kit in
`$PDK_ROOT`. `.ci/run` installs the Python and Debian packages it needs itself. Every package
the project names is served, so none was replaced.

Measured on the 8-core development machine: the convert bench takes about 5 minutes a corner
on one core, and one whole `signoff run` took 5.8 minutes of wall time and 36 CPU-minutes,
so a 2-core machine needs about 20 minutes for it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics. `cap_array.sch` is typed out by `gen_cap_array.py` beside it. `sample_gate.sch`, `reset_switch.sch` and the device entries of `strongarm.sch` were first typed out from device tables by scratch scripts that were not kept, and are edited as schematics. The other cells are hand-written. |
| `spice/` | Hand-written levels above the leaves: comparator, analog core, top level |
| `rtl/` | Logic in SystemVerilog and its d_cosim wrapper |
| `model/` | Real-number SystemVerilog model |
| `benches/` | ngspice decks for signoff |
| `donresi/` | Python measurement code of the benches |
| `scripts/` | Logic bench and flow scripts |
| `flow/` | OpenROAD-flow-scripts configuration |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, bench inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | Datasheet, design review, failure notes and recorded runs |
