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
     - The ``gate_stress`` bench and its rows ``gate_oxide_in_range`` (1.94 V at tt,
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
     - The array row ``array_bit_weight``, whose bench prints every unratioed vtop
       coupling (worst 0.090 fF to bc3 on the extracted layout), and the planted layout
       fault ``vx_beside_vtop`` (1.64 to 2.24 LSB, caught).
   * - L2
     - A limit of 0.4 fF from vx to vtop can't be met by any layout, because each unit's
       metal4 top plate has about 0.9 fF of fringe to its own metal3 rim, and for the
       bridge that is vx to vtop. Judged by that limit the array fails, while the weights
       solved from the whole matrix give +0.17 LSB.
     - serious
     - The array row is the bit-weight error computed from the whole extracted
       capacitance matrix as charge weights. The fF limits apply to unratioed coupling
       only.
     - ``array_bit_weight``: 0.119 LSB at tt, 0.102 at ss_cold and 0.140 at ff_hot on the
       extracted layout, with vx to vtop 1.30 fF printed beside it.
   * - L3
     - A capacitor fault planted in the schematic generator stops reaching the benches
       once the array is drawn, because every bench then simulates the extraction.
     - serious
     - The coarse-unit fault patches the schematic generator and the layout script
       together, and its build redraws and re-extracts the array.
     - ``tests/faults/coarse_unit_dropped.patch`` moves the array row to 8.05 LSB at tt
       with LVS still matching. Its fault entry against ``model_dnl`` waits for the model
       bench (not built).
   * - L4
     - A sampling-error run for every mismatch sample does not fit the model bench. The
       settling deck takes 47 to 53 s at ss_cold, and two slopes in all 120 model runs
       add about 100 CPU-minutes.
     - serious
     - The sampling error is recorded once a corner by a make target and carried by the
       model as a fitted term, or as zero with its bound.
     - Not built.
   * - L5
     - The comparator's noise in the DNL ramp reads as DNL. 0.22 LSB rms at the input
       gives a histogram spread of 0.41 LSB worst at 16 ramp steps a code.
     - minor
     - DNL from a ramp with the noise off, SNDR with it on.
     - Not built (``model_dnl``, ``model_sndr``).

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
       Attempt 1 is kept. With the final input path, ``make offset-corners`` gives 7.05 mV
       at tt, 6.54 mV at ss_cold and 8.83 mV at ff_hot: ff_hot stays 0.83 mV above the 8 mV
       target, with 3.2 mV to the row's 12 mV.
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
       ``gate_oxide`` (every input and corner, open in ``signoff/pending``: 2.12 V at tt
       with the input 0.3 V below vss).
   * - B3
     - Hot top-plate leakage was argued, not shown. Leakage sets the smallest unit, and no
       run showed vtop's drift over a conversion at ff_hot.
     - minor
     - A recorded run of the drift of vtop - vhold over cycles 5 to 16 at ff_hot, 125 C,
       on the extracted array, with the unit-size argument in the datasheet.
     - ``make leakage`` (``doc/runs/leakage_ff_hot.txt``).
