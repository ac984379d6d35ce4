Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again later from the
requirements and the plan alone. The cases were worked by hand, and nothing was simulated
in either review. A third review, of the array layout and the model plan, worked its cases
on small trial cells drawn and extracted in Magic. The last table holds what running the
first build on its schematics showed. Each case below changed the design. The table gives the case that fails without the fix,
what we did about it, and the bench, row or recorded run that now covers it. Rows named
"not built" wait for a part that is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reset switch and the vcm source sit in series with the input path during
       acquisition. With 68 kOhm in each, a 0 to 1.2 V step at ss_cold settles with a time
       constant near 300 ns and misses by 16 to 19 LSB.
     - serious
     - One budget for the whole loop: 1 kOhm plus the input gate at most 55 kOhm, reset
       switch and vcm source at most 5 kOhm each, 3 x 3 um units.
     - ``input_settling``, whose deck holds reset_switch and the bias cell's vcm source.
   * - R2
     - A vcm taken from a 75 kOhm divider on vref is still moving at the sampling edge, so
       1.1 V after 0.1 V at tt leaves vtop 4.9 mV off vhold, and the error depends on the
       previous code.
     - serious
     - vcm comes from vdd through at most 5 kOhm while it is enabled, and vref carries no
       DC load.
     - ``conversion_typical`` and ``conversion``. The eight levels step by at least 0.6 V
       from one to the next, and once by more than 1 V.
   * - R3
     - An NMOS preamp pair needs vcm above 0.82 V at ss_cold, which an NMOS reset switch
       cannot pass.
     - serious
     - pfet_01v8_lvt pair in its own well, res_high_po loads to vss, vcm near 0.6 V, and a
       PMOS-input StrongARM after it.
     - ``comparator_delay`` at ss_cold, -40 and 125 C, and ``conversion`` at ss_cold.
   * - R4
     - A plain transmission gate of nfet_01v8_lvt and pfet_01v8 is off for inputs between
       about 0.85 and 1.1 V at ss, 1.62 V, -40 C.
     - serious
     - The NMOS gates of the four input gates are bootstrapped to vin + vdd, one gate for
       each coarse group, straight from vin.
     - ``make ron-sweep`` (recorded in ``doc/runs/``), the levels at 1.000 V and 1.049 V,
       and ``input_settling``.
   * - R5
     - A fine search that starts from the DAC zero (64) clears bit 7 first, so every residue
       from 64 to 127 LSB ends on fine code 127. At tt, 0.700 V gives 575 instead of 597.
     - serious
     - The fine register is loaded with 128 at the 8 to 9 edge. Code 64 only holds the DAC
       zero during acquisition.
     - ``logic_bench`` (residues of 64 to 127 LSB), the levels with residues 85 and 127,
       and the planted fault ``fine_start_at_zero``.
   * - R6
     - With the MIM bottom plate (c1) on vx, the 15 plates add about 18 fF and +0.6 LSB of
       DNL at every 16th code.
     - serious
     - The top plate c0 faces vtop, vx and vhold. The bridge has c0 on vx and c1 on vtop.
     - ``tests/test_cap_array.py`` checks every unit's plates. ``model_dnl`` reads the
       capacitances from the netlist (not built).
   * - R7
     - 1 fF from vx to vtop moves the weight of fine bits 3 to 0 by -0.71 LSB, and 15 fF
       from vx to ground by +0.68 LSB.
     - serious
     - vx units and the bridge are clustered, vx is routed inside the cluster and
       shielded. vx must stay under 6.5 fF to ground and 0.4 fF to vtop.
     - The array's own analog row after extraction and ``model_dnl`` (both not built). The
       schematic carries 3 fF and 0.2 fF estimates.
   * - R8
     - A floating vhold bottom plate leaves vhold near 70 fF, so 0.4 fC of injection is
       5.7 mV of offset.
     - serious
     - vhold is 32 units with its bottom plates on vss, and its reset device is scaled to
       32/85 of the vtop device.
     - ``offset``, 20 mismatch samples.
   * - R9
     - Reset to vcm, vx rises to about 1.73 V against a 1.62 V supply when fine bits 3 to 0
       are all set.
     - minor
     - vx is reset to vss.
     - ``conversion`` at ss_cold, with two levels whose fine bits 3 to 0 are 1111.
   * - R10
     - With 4 x 4 um units at ff_hot, 0.25 nA of leakage over 3.75 us is 0.75 LSB.
     - minor
     - 3 x 3 um units and a long-channel standard-Vt reset switch, at most 0.08 nA net on
       vtop.
     - ``conversion`` at ff_hot.
   * - R11
     - The logic's supply current is invisible in d_cosim, and its clock kept running in
       power-down.
     - minor
     - A kit clock-gate cell stops the logic's clock in power-down. The power figure states
       that it leaves the logic out.
     - ``power`` and ``powerdown_current``.
   * - R12
     - The noise budget left out vhold and the 0.78 attenuation of vtop, which leaves no
       margin on the 58 dB stretch row.
     - minor
     - vhold is 32 units, and the comparator noise must stay under 0.16 mV rms at vtop.
     - The comparator's ``.noise`` estimate, then ``model_sndr`` and ``model_sndr_typical``
       (not built).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The input gate's resistance varies with the input. A 10% variation over 0 to 1.2 V,
       sampling a -0.5 dBFS sine at 100 kHz through 82 ns, makes about 1 mV rms of second
       harmonic, so the SNDR falls near 51 dB while a model with only capacitors, offset and
       noise reports 59 dB.
     - serious
     - The model must take the sampling error against input level and slope from
       transistor runs at each corner. The gate's variation over 0 to 1.2 V is to be held
       within 2 kOhm.
     - ``make ron-sweep`` records the variation. The model's sine record with the sampling
       error is not built.
   * - S2
     - Lifting the NMOS gates to vin + vdd while a coarse plate still sits at vss puts up to
       3.18 V across the gate oxide at 1.98 V, once in every conversion.
     - serious
     - ``boost`` rises one cycle after ``sample``. In cycle 0 the gates sit at vdd, the
       plates move towards vin, and only then are the gates lifted.
     - The ``gate_stress`` bench and its rows ``gate_oxide_in_range`` (1.93 V at tt,
       1.72 V at ss_cold with a 1.2 V input) and ``gate_oxide`` (open: an input below vss
       meets the gates at vdd in cycle 0, 2.12 V at tt).
   * - S3
     - Reset into cycle 0 acquires with a bootstrap capacitor that leaked empty in reset
       or power-down, so the first code is wrong inside the 0.85 to 1.1 V band.
     - serious
     - The logic resets into spare cycle 17 with ``sample`` low, and the bootstrap
       capacitor charges for three cycles before the first acquisition.
     - The convert bench converts 1.000 V first after reset, and again right after a
       power-down that cut an acquisition short, at every corner.
   * - S4
     - A NAND set-reset latch after a PMOS-input StrongARM, whose outputs reset low, forces
       ``cmp`` at the rising edge on which the logic reads it.
     - serious
     - Both StrongARM outputs are inverted before the NAND latch, so ``cmp`` holds through
       the clock's high phase.
     - The comparator bench checks ``cmp`` over the 10 ns after the rising edge and
       100 ns later.

Array layout and model review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Nothing limited the coupling from vtop to a bottom-plate net. Any coupling there adds
       to that group's weight, about 0.81 LSB per fF. In a trial 4 x 4 vx cluster the
       bridge's metal3 plate coupled 0.30 fF to bf3, and the vx bits' error went from
       +0.17 to -0.28 LSB.
     - serious
     - Unratioed coupling from vtop to any one bottom net stays under 0.1 fF. The bridge
       sits on the cluster's edge facing the DAC block with dummies beside it, vtop has a
       metal5 bar over every gap, and a vss metal2 sheet covers the bottom-plate tracks.
     - The array rows ``array_bit_weight`` and ``array_vtop_coupling`` (worst 0.090 fF
       to bc3 on the extracted layout), and the planted layout fault ``vx_beside_vtop``
       (1.85 to 2.48 LSB, caught).
   * - L2
     - A limit of 0.4 fF from vx to vtop can't be met by any layout, because each unit's
       metal4 top plate has about 0.9 fF of fringe to its own metal3 rim, and for the
       bridge that is vx to vtop. Judged by that limit the array fails, while the weights
       solved from the whole matrix give +0.17 LSB.
     - serious
     - The array row is the bit-weight error computed from the whole extracted
       capacitance matrix as charge weights. The fF limits apply to unratioed coupling
       only.
     - ``array_bit_weight``: 0.065 LSB at tt, 0.055 at ss_cold and 0.077 at ff_hot on the
       extracted layout, with vx to vtop 1.30 fF printed beside it.
   * - L3
     - A capacitor fault planted in the schematic generator stops reaching the benches
       once the array is drawn, because every bench then simulates the extraction.
     - serious
     - The coarse-unit fault patches the schematic generator and the layout script
       together, and its build redraws and re-extracts the array.
     - ``tests/faults/coarse_unit_dropped.patch`` moves the array row to 8.05 LSB at tt
       with LVS still matching. Its fault entry ``coarse_unit_dropped`` reruns
       ``model_dnl`` at every corner and sample. In a single model run at tt with the
       patch applied, the DNL read 1.00 LSB with 15 missing codes.
   * - L4
     - A sampling-error run for every mismatch sample does not fit the model bench. The
       settling deck takes 47 to 53 s at ss_cold, and two slopes in all 120 model runs
       add about 100 CPU-minutes.
     - serious
     - The sampling error is recorded once a corner by a make target and carried by the
       model as a fitted term, or as zero with its bound.
     - ``make sampling-error`` (``doc/runs/sampling_error.txt``): a delay of 8.5 to 10.1 ns
       and at most 0.053 LSB after it. The model bench's sine carries the fit from
       ``model/sampling_error.txt``, every term at ss_cold and the delay alone at tt and
       ff_hot, where the bound is under 0.05 LSB.
   * - L5
     - The comparator's noise in the DNL ramp reads as DNL. 0.22 LSB rms at the input
       gives a histogram spread of 0.41 LSB worst at 16 ramp steps a code.
     - minor
     - DNL from a ramp with the noise off, SNDR with it on.
     - The model bench: a ramp of 32 conversions a code with the comparator's noise and
       kT/C off for ``model_dnl`` and ``model_missing_codes``, a 4096-point coherent sine
       with both on for ``model_sndr``.

First build
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The offset had little margin at the hot corner, and CI measured it at tt only. With
       20 samples, 7.98 mV at tt, 8.09 mV at ss_cold and 9.85 mV at ff_hot against 12 mV on
       the schematic array. The 3 sigma estimate of 20 samples is itself uncertain by about
       16%.
     - serious
     - Block runs found the comparator dominant (1.72 mV sigma at vtop at tt, 2.33 mV at
       ff_hot). Attempt 1 doubled the preamp pair and quadrupled the StrongARM pairs: the
       comparator fell to 1.03 mV at every corner, and the converter, on the extracted
       array, to 7.32 mV at tt, 7.12 mV at ss_cold and 8.73 mV at ff_hot. Attempts 2 (a
       larger preamp pair) and 3 (larger preamp loads) gave 9.41 and 8.63 mV at ff_hot.
       Attempt 1 is kept. With the final input path, ``make offset-corners`` gives 6.95 mV
       at tt, 6.95 mV at ss_cold and 8.30 mV at ff_hot: ff_hot stays 0.30 mV above the 8 mV
       target, with 3.7 mV to the row's 12 mV.
     - The ``offset`` row at every corner in CI, ``make offset-corners``
       (``doc/runs/offset_corners.txt``), ``make offset-blocks``
       (``doc/runs/offset_blocks.txt``) and the attempt records
       ``doc/runs/offset_attempt_*.txt``.
   * - B2
     - No input outside 0 to 1.25 V was converted. A sensor channel sees inputs below
       ground and up to the supply. At vin = vdd the bootstrap lifts its capacitor's top
       plate to nearly twice the supply, and below vss the input gates' junctions
       forward-bias.
     - serious
     - The convert bench converts an input 0.3 V below vss and one at vdd through the
       1 kOhm source, each followed by a conversion that must be exact. A gate-stress
       bench prints the largest voltage across any gate oxide of the input path in those
       cases and at 1.2 V.
     - The project row ``overrange`` (every clamp code exact at every corner), the row
       ``gate_oxide_in_range`` (1.2 V input, met at tt and ss_cold) and the row
       ``gate_oxide`` (every input and corner: met at ss_cold, and missed at tt when bit 2
       clears in a conversion below mid-scale; out of reach at ff_hot, where vdd is
       1.98 V).
   * - B3
     - Hot top-plate leakage was argued, not shown. Leakage sets the smallest unit, and no
       run showed vtop's drift over a conversion at ff_hot.
     - minor
     - A recorded run of the drift of vtop - vhold over cycles 5 to 16 at ff_hot, 125 C,
       on the extracted array, with the unit-size argument in the datasheet.
     - ``make leakage`` (``doc/runs/leakage_ff_hot.txt``).
   * - B4
     - Power and power-down left the logic out, because d_cosim draws no current. The plan
       put the logic's leakage at 1 to 2 uA at ff and 125 C, against the 2 uA stretch row.
     - minor
     - ``make logic`` maps the logic onto sky130_fd_sc_hd with Yosys and writes a netlist
       of kit cells, which the power and power-down benches simulate on the kit's
       transistors from their own supply source.
     - ``power`` (3.6 uW of 105.7 uW at tt) and ``powerdown_current`` (0.18 uA of 0.96 uA at
       ff_hot), from ``signoff sim`` of both benches on the extracted array.

Overload oxide review
---------------------

With the input 0.3 V below vss, twelve devices hold a gate at vdd over a terminal at the
input's potential (``gate_oxide``, open). The proposed change, not built, was: the input NMOS
gates at vdd - Vth from an NMOS follower in cycle 0 and joined to the bootstrap capacitor only
at the lift (P1); the bootstrap's start and bottom switches on the same limited level, lvt and
wider (P2); the coarse vref switch standard-Vt with a limited off level (P3); and every coarse
plate back on vss in cycle 17 (P4). It was reviewed from the requirements, the plan and the
proposal alone, with single-device ngspice runs of the kit's devices. This proposal was not
built. The second proposal below replaced it, and its "Covered by" column says where each
finding ended up.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - P1 with P4 at ss_cold. The follower holds the input NMOS gates at about 0.93 V in
       cycle 0, so the NMOS stops passing near 0.3 V, and the PMOS only conducts above about
       1.05 V. Plates that start on vss reach only 0.31 to 0.48 V for inputs of 0.4 to 1.0 V,
       and the lift then puts 1.96 to 2.05 V from gate to plate, which also breaks S2.
     - serious
     - The cycle-0 level must be at least 1.2 V at ss_cold and at most 1.65 V at tt. No
       single threshold drop does both, so the level must follow vdd at low supply and clamp
       near 1.6 V.
     - Not built. The gate-stress bench at ss_cold with inputs of 0.7 to 1.0 V after a
       conversion that leaves the plates on vss, printing the gate-to-plate voltage at the
       lift and each plate's distance from vin.
   * - O2
     - P4 alone leaves vtop floating from the sampling edge to cycle 0, so charge is
       conserved and vtop still ends near -0.25 V after a full-scale conversion followed by
       -0.3 V. The reset device keeps about 2.03 V.
     - serious
     - Assert reset at the start of cycle 17, before the plates drop, and show that vcm
       recovers by the sampling edge. The reset device then sees about 1.39 V at tt.
     - Not built. The gate-stress bench at tt after a code-1023 conversion, and the
       settling bench at ss_cold with reset from cycle 17.
   * - O3
     - P1 starts the lift from the follower level instead of vdd, so the lifted gate falls by
       about 45 to 55 mV and the input path's on-resistance rises by about 6%.
     - minor
     - Grow the bootstrap capacitor by about 8%, or precharge the gate node just before the
       lift.
     - Not built. ``make ron-sweep`` and the settling bench at ss_cold.
   * - O4
     - If the follower's gate falls before the lifted gate node is pulled down, the follower
       holds about 2.86 V across its oxide for about 2 ns at tt.
     - serious if en falls first
     - Hold the follower's gate until the gate node is below about 1.9 V, and list the new
       devices in the gate-stress bench.
     - Not built. The gate-stress bench at tt and ff_hot over the sampling edge.
   * - O5
     - The follower levels in the proposal are 0.15 to 0.25 V low (0.94 V at ss_cold,
       1.24 V at tt, 1.55 V at ff_hot in the reviewer's runs), and they creep up by 40 to
       60 mV per us with nothing pulling them down.
     - minor
     - Size P2 and P3 at the low end and check the oxide at the high end of the simulated
       levels.
     - Not built. The gate-stress bench prints each follower's level at the end of
       acquisition.
   * - O6
     - P3 gives no width. A standard-Vt vref switch needs about 5.3 times today's width to
       keep its on-resistance at ss_cold, which slows its off edge through the follower.
     - minor
     - Start near 10.6/0.35 for a 32-unit group and check break-before-make against the NMOS
       to vss.
     - Not built. A coarse_switch bench at ss_cold printing plate settling, shoot-through
       current from vref and the vref dip.

P2 held up in the reviewer's runs: a 1/0.15 lvt start switch on the limited level sinks
about twice the current of the minimum PMOS it must overcome at ss_cold, and the bottom switch
still empties the bootstrap capacitor within a cycle. P3's off level leaks only picoamperes
per micron, and the input-at-vdd case is no worse than today.

Overload oxide, second review
-----------------------------

The second proposal took the cycle-0 level from the bootstrap capacitor by charge sharing
(the precharge switch off through acquisition), put the start and bottom switches on
vdd - Vth levels, pulled the vref gates up to vref and asserted reset from cycle 17. It was
reviewed from the requirements, the plan and the proposal alone, with 17 ngspice runs of
the bootstrap, a coarse switch and the reset switch built from the kit's devices (sizes the
proposal did not give were the reviewer's guesses). The built change answers every finding
below. The rows ``gate_oxide`` and ``gate_oxide_in_range`` on the whole core and the convert
and settling benches cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At ss_cold the start switches on a 0.92 V gate fight their PMOS keepers for about
       10 ns, and the keepers' current drains the capacitor, which is now cut off from vdd.
       The cycle-0 level falls to 0.91 to 1.00 V and the lift at vin = vdd never completes.
     - serious
     - The gate start switch takes a full-swing pulse in cycle 0 only, nor(en_n, bst), while
       cbot is on vss. The lift's start switch stays on its limited gate, lvt with W = 2,
       against a keeper of L = 1.
     - Gate-stress bench at ss_cold: cycle-0 level 1.40 to 1.43 V, lift to 2.90 V at vdd.
   * - Q2
     - The precharge switch gated by ``sample`` turns on before the input gates open and
       kicks charge onto the plates: +1.9 LSB at 0 V at ss_cold, +2.2 LSB at 0 V at ff_hot.
     - serious
     - Gate it from nand(s_n, en_n), so it waits for en to fall.
     - Convert bench at every corner. ff_hot read 5 to 9 LSB high before this and the Q5
       fix and is exact after them.
   * - Q3
     - The cycle-0 load on the capacitor is larger than estimated, so shrinking CB would
       leave 1.42 V at tt and starve settling at ss_cold.
     - minor
     - CB keeps 7 x 7 um. A 1.7 x 1.7 um capacitor from the gate node to cbot sets the
       level to about 0.87 vdd, sized from the simulated level at tt and ss_cold.
     - Gate-stress bench: 1.53 to 1.58 V at tt, 1.40 to 1.43 V at ss_cold; settling bench
       at ss_cold 0.14 LSB.
   * - Q4
     - Reset from cycle 17 also puts vx on vss before the fine bits 3 to 0 fall at 17-18.
       vx dips to -0.96 V and the vx device holds 2.76 V.
     - serious
     - The vx device takes ``sample`` (cycles 0 to 4) instead of ``reset``. Both fall on
       the sampling edge, so vx is still released with vtop and vhold.
     - Gate-stress bench with the fine DAC returned at 17-18 as the logic does (vx falls
       to -0.03 V at tt with its device off), convert bench.
   * - Q5
     - With its gate at vref the lvt vref switch leaks 0.49 uA per um at ff_hot: a
       code-dependent drop on vref and 3.9 uA in power-down.
     - minor
     - The vref gate is pulled up through an NMOS follower from vdd (vdd - Vth, about
       1.3 V at tt and 1.7 V at ff_hot) and no longer to vref.
     - Convert bench at ff_hot, powerdown bench.
   * - Q6
     - Above vref the vref switches now conduct from the plates into vref: 89 uA at tt
       with vin = 1.8 V.
     - minor
     - With the follower level the current is 38 uA at tt, 21 uA at ss_cold and 74 uA at
       ff_hot. The datasheet states it.
     - Gate-stress bench (``vdd_vref_out_ua``).

Review of the built converter
-----------------------------

The converter as it stood after the model bench was read and run once more: a clean clone's CI
run, the netlists and benches, the drawn array, the model against records of known answer and
two offset runs at ss_cold. Each row below changed the design or its benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The four vx bits err the same way and add at each fine transition: +0.22 LSB every
       16th code and +0.25 LSB at the fine MSB at tt from the array's own weights, while
       the array row judged single bits only.
     - serious
     - The bridge is one MIM of 3.03 x 3.03 um, sized for vx's 6.9 fF of extracted
       parasitic beyond the units' own fringe.
     - The array row ``array_fine_step`` (at most 0.15 LSB at every corner), and
       ``model_dnl``.
   * - E2
     - 0.25 fF from vtop to one bottom plate or 0.5 fF from vhold to a fine plate would pass
       the array row, which holds vhold still.
     - serious
     - Two more rows from the same extracted matrix.
     - ``array_vtop_coupling`` (at most 0.1 fF beyond the units' own fringe) and
       ``array_vhold_coupling`` (at most 0.05 fF to any DAC net, vx included).
   * - E3
     - vx left the array on the edge away from the reset switch, about 100 um of wire and
       8 fF that no netlist carried.
     - serious
     - The vx cluster sits on the top edge between the hold block and the DAC block, and
       vx, vtop and vhold all leave there. The short route to the switch is a 2 fF
       estimate in the core and the block runs.
     - The array's rows on the extraction, which now holds vx's whole route, and
       ``model_dnl``.
   * - E4
     - The levels sit at code centres, so the model with no parameters at all gave the same
       eight codes as with its block runs, and ``model_agreement`` could not fail.
     - serious
     - The convert bench compares vtop - vhold before every fine decision with the model's.
       The model carries the reset injection, vhold's share of each vtop step and the
       square-law bend of that share, each from a block run.
     - The project row ``residue_agreement`` (at most 0.5 LSB at the comparator, every
       corner) and ``make residue-nominal``, where the model with no parameters misses it
       by far.
   * - E5
     - The settling bench stepped the plates up from vss only and weighed vtop's share of
       the sample by 1. Three low codes read one high at ss_cold.
     - serious
     - The bench steps both ways (0 to 1.2 V from vss, 1.2 V to 0.07 V from code 110) and
       weighs vtop by its measured capacitance over the 64 coarse units. The one-high codes
       came from a fixed offset of about 0.45 LSB (reset injection, comparator kickback onto
       the unequal vtop and vhold) with the vx bits about 0.2 LSB light, not from the sample.
       After the bridge, the new reset cell and the new vref well every conversion at ss_cold
       was exact in the CI run; which of them mattered most was not isolated, and tt now
       reads three levels one low (1 LSB).
     - ``input_settling`` on the worse step, and ``conversion`` at ss_cold.
   * - E6
     - The offset was quantised to whole codes, so two corners printed the same figure.
     - serious
     - Four conversions a quarter LSB apart around the centre of code 512 in one transient;
       the offset is the mean code less the mean input, within 1/8 LSB.
     - ``offset`` and ``make offset-corners``.
   * - E7
     - The reset devices' ratio had not been set again after the preamp pair grew.
     - minor
     - The reset cell was redrawn around the equalising gate (V3) with a dummy on vhold
       sized from the block runs' capacitances (about 0.9 pF on vhold, 1.9 pF on vtop) and
       checked with the injection bench (0.15 to 0.31 mV at vtop over the corners).
     - ``offset``, ``make offset-blocks`` (injection).
   * - E8
     - 1.2 mV at the comparator is 1.8 LSB there.
     - minor
     - The comparator bench repeats its sequence at 0.34 mV and prints ``delay_0p34mv_ns``.
     - Comparator bench at ss_cold, -40 and 125 C.
   * - E9
     - coarse_switch's vref and vss devices overlapped by about 1 ns at ss.
     - minor
     - Each device turns on only once a delayed copy of its bit agrees with the bit, and
       turns off on the bit alone.
     - The power bench prints ``vref_charge_pc``, the charge drawn from vref per conversion.
   * - E10
     - The vcm divider took about 65 uW of 105.7 uW.
     - serious for the product
     - The equalising reset (V3), the planned 37 kOhm divider without decoupling once the
       preamp turned on in cycle 1, and a 2.4 uA bias current (five attempts in
       ``doc/runs/power_attempts.txt``).
     - ``power`` and the project row ``power_target``.
   * - E11
     - The datasheet put the worst DNL at every 16th code, while model runs put it at the
       fine MSB transition.
     - minor
     - The figure script marks the worst code of the plotted run, and the caption gives
       its position.
     - Datasheet, from the CI run's model folder.
   * - E12
     - A new user could not place the IP or find a run's output.
     - minor
     - README sections on instantiating the IP and on where a run's output lands; the CI
       run's summary kept in ``doc/runs/ci_signoff.txt`` with its commit.
     - README.
   * - E13
     - The convert bench ran 440 to 490 s against its 15-minute time-out and was lost to it
       on a busy machine.
     - serious
     - The specification's levels (convert) and the clamps, recoveries and wake-up
       (overrange) are two benches that run side by side.
     - Every CI run; the run times are in the README.
   * - E14
     - The bootstrap's start in the convert bench depended on the time step.
     - serious
     - Trapezoidal integration at 10 ns steps scattered the lift, so the convert benches
       integrate with Gear and trtol = 1, within 13 mV of a 0.2 ns run at every start. With
       nominal devices the start switch beat its keeper at every start; over the mismatch
       run at ss_cold it lost in 2 of 20 samples on its vdd - Vth gate, and its gate now
       comes through an lvt pass (failure notes, "Lift lost over mismatch at ss_cold").
     - The project rows ``bootstrap_lift`` and ``bootstrap_lift_overrange`` (at least 1.2 V
       at every corner), ``bootstrap_lift_mismatch`` (20 mismatch samples at every
       corner), and the recorded Gear 0.2 ns run at ss_cold.

Revision 3
----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V3
     - In single mode channel b's plates follow channel a's reset, so a divider sized for
       one channel lags by 0.24 to 0.36 LSB after a full-scale step, depending on the code
       before.
     - serious
     - One divider for both channels with no decoupling of its own, 34 kOhm at tt and
       37 kOhm at ss_cold. With the preamp turning on in cycle 4 it needed 9.6 kOhm; with
       the turn-on in cycle 1 (P1 below) the planned divider holds.
     - ``input_settling`` on both steps, ``conversion`` at ss_cold.

Preamp timing review
--------------------

The first build of the equalising reset read 0.81 LSB on ``input_settling`` at ss_cold,
125 C. The preamp's turn-on in cycle 4 lifts vtop and vhold by 90 to 120 mV, and the weak
vcm source had not taken that back by the sampling edge. The proposal to enable the preamp
from cycle 1 was reviewed from the requirements, the plan and the proposal alone, with an RC
model of the common node and DC sweeps of a kit pair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * -
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The change as worded would turn pair b off before channel b decides in dual mode.
       If both pairs stayed at cycle 4, their kicks add through the shared vcm: 0.56 LSB
       on channel a at 9.6 kOhm, 1.54 LSB at 38 kOhm.
     - serious
     - Single mode: pair a from cycle 1 to 16, built. Dual mode: both pairs from cycle 1,
       pair b to cycle 29, with the second channel.
     - ``input_settling`` in single mode; the dual mode is not built (``signoff/pending``).
   * - P2
     - The plan's vcm row was sized on the cycle-0 step alone, and its power line assumed
       10 uA. The divider built first (9.6 kOhm) drew about 42 uA while enabled; the one
       built now draws about 12 uA.
     - minor
     - The datasheet and README give the built divider and the measured power.
     - ``power``, ``power_target``.
   * - P3
     - A settling bench without the preamp, or with it on through the whole run, cannot
       see the kick.
     - minor
     - The settling bench loads vtop and vhold with the comparator and drives its enable
       on the logic's schedule, off from the reset before each acquisition and on in
       cycle 1.
     - ``input_settling``.

The reviewer also worked the pair's input range through the cycle-0 step and at the edge,
the idle latch with the preamp on, power-down and wake-up in cycles 1 to 3, and power, and
found them holding.
