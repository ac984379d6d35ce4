Design failures
===============

Each note gives what failed, why, and what we changed. Runs were on the schematics until
the array was drawn, and on the extracted array with the other cells as schematics after
it; each note of the later kind says so.

Sampling
--------

Sample read on floating plates
   The settling error read 1.0 to 2.4 LSB when the plates were read after the input gates
   had opened, because the gates' turn-off charge lands on the floating bottom plates, which
   the coarse switches drive a few nanoseconds later. The bench now reads the sample just
   before the gates open, and checks separately that every plate reaches its coarse level.

Input gates opened too soon after vtop
   With the gates opening about 1 ns after the reset switch, the plates were still
   recovering through 1 kOhm from the reset step, and the error was 1.0 LSB. A longer delay
   chain in sample_gate now opens them 3 to 8 ns after the control edge, as the settling
   bench measures it. At about 2.5 ns (ff, -40 C) the error was still 0.41 LSB.

Reset injection did not cancel
   vtop carried about 80 units in the bench against the 85 that the 32/85 ratio of the
   reset devices assumes, which left 0.35 to 0.5 LSB. The bench got its vtop wire load and
   the reset device went from 4/1 to 2.4/0.6.

Group time constants 25% apart
   A 32-unit gate scaled in width did not track the 0.42 um wide 8-unit gate because of the
   narrow-width effect. Every group is now built of fingers of the 8-unit gate.

vref and vss switches overlapped in coarse_switch
   The vref device's gate rises to vdd - Vth through a follower and takes 1.3 ns at
   ss_cold, while the vss device's gate rose as fast as ``bit``. In a scratch bench of
   one switch driving 160 fF, replica devices with their drains held at 0.6 V both
   carried more than 2 uA for 0.12 to 0.14 ns as the plate fell and 0.06 to 0.32 ns as
   it rose, over tt, ss_cold and ff_hot. Each switch now turns on only once a delayed
   copy of ``bit`` (an L = 1 stage into 18 fF and an inverter) agrees with ``bit``, and
   turns off on ``bit`` alone. The overlap is zero at all three corners, and the plate
   settles within 10% of vref of its level 2.3 to 7.8 ns after ``bit``, against 0.6 to
   2.8 ns before. The delay stage's output dips 0.11 V below vss as ``bit`` falls, which
   puts 1.914 V on the next stage's PMOS and now sets the gate-stress figure for every
   input at tt (1.89 V before). At ss_cold the figure is 1.76 V.

Delay node overshoot
   The long-channel stage's own gate capacitance kicked its output to -0.73 and 2.72 V at
   ff_hot, which put 2.72 V on the next gate. An 8 x 8 um MIM capacitor on the node, L = 1
   and a small buffer pair keep it within -0.03 to 2.0 V.

Settling check blind to a PMOS fault
   With the input PMOS driven in phase with the NMOS, the bootstrapped NMOS still settles
   the plates alone, and the acquisition error stayed at 0.08 LSB. The bench now also checks
   the plates 100 ns after the sampling edge, after vin has stepped to 0 V, where a gate that
   stays on pulls them off their coarse levels.

Gate oxide over its limit in acquisition
   The gate-stress bench, on the extracted array, read 2.30 V at tt and 2.50 V at ff_hot
   against the kit's 1.95 V. The start switches of the bootstrap (NMOS with their gates at
   vdd) could not carry the capacitor's bottom plate above vdd - Vth to the PMOS gates, and
   the coarse_switch delay chain kicked its nodes 0.43 V below vss. A minimum NMOS with its
   gate on the lifted node now carries each PMOS gate from there on, and each delay node has
   an 18 fF MIM capacitor with L = 1 stages. tt fell to 2.15 V.

False oxide peak with trapezoidal integration
   A first scratch run of the gate-stress deck showed 3.04 V on a bootstrapped gate that
   ringing in the integrator had made. With Gear integration and a 0.2 ns step limit the
   same edge gave 1.44 V, and the bench uses both.

Gate to bulk counted in depletion
   The bench first counted gate to bulk whenever a device's gate was less than 1.1 V beyond
   its nearer diffusion. That flagged every input gate as its gate rose past its source
   (2.15 V at tt on the extracted array), where the surface is depleted or pinned by the diffusion and the oxide
   holds about the gate-source voltage. Gate to bulk now counts in accumulation only;
   gate-source and gate-drain count at every instant.

Input PMOS gate against an input below vss
   On the extracted array, with the input 0.3 V below vss, the input PMOS gates sat at vdd,
   2.13 V across their oxide at tt. Their driver's pull-up now passes an NMOS follower, so
   they settle at vdd - Vth (1.33 V at tt), which holds them off over the input range and
   leaves 1.70 V on their oxide at tt. With the input at vdd they now
   conduct weakly through the conversion (0.15 uA at tt, 1.8 uA at ff_hot, convert bench),
   and the codes stay exact. tt fell to 2.12 V, now set by the bootstrap's start switch
   (gate at vdd, drain following the input).

Gate oxide with the input below vss
   On the extracted array, with an input 0.3 V below vss, twelve devices exceeded 1.95 V at
   tt, each a gate held at vdd over a terminal at the input's potential (1.97 to 2.12 V): the
   coarse switches' vref PMOS, the input NMOS in cycle 0, the bootstrap's two start switches
   and its bottom switch, and the reset switch's vtop device. A first fix with a follower
   level for the cycle-0 gates failed its review (too low at ss_cold). The built fix takes
   the cycle-0 level from the bootstrap capacitor by charge sharing, fires the gate start
   switch only in cycle 0, limits the lift and bottom switches to vdd - Vth, drives the vref
   gates through a follower and asserts reset from cycle 17. The gate-stress bench then
   gave 1.91 V at tt and 1.74 V at ss_cold, with the fine DAC held at its zero. Returning
   the fine DAC as the logic does later showed an end-of-conversion case at tt (below).
   The items below were met on the way.

Bootstrap capacitor drained in cycle 0
   With the precharge off through acquisition, the gate start switch on its limited level
   fought its PMOS keeper for tens of ns at ss_cold, and the keeper's current emptied the
   capacitor into the floating bottom plate. The cycle-0 gate level fell to 0.73 V and the
   lift failed (gate-stress bench, ss_cold). The start switch now takes a full-swing pulse,
   nor(en_n, bst), which is high in cycle 0 only, while the bottom plate sits on vss.

Lift lost at ss_cold
   The lift's start switch on its limited gate (about 1.0 V at ss_cold) could not overcome
   its keeper MTHO, so hgate went below vss and the capacitor emptied into cbot. MTHO is now
   L = 1 and the start switch lvt with W = 2. The lift reaches 2.95 V at ss_cold with the
   input at vdd.

Gates pulled below vss in cycle 0
   The discharge device MGO (W = 1) left its turn-off charge on the gate node and its
   cascode's source when en_n fell, 0.15 V below vss, which put 1.95 V on the cascode at tt.
   MGO is now W = 0.5.

Codes off by 5 to 9 LSB at ff_hot
   With the vref device's gate pulled up to vref itself, the lvt PMOS leaked microamperes
   at ff_hot into the plates and the input path, and the precharge switch, gated by
   ``sample``, turned on before the input gates had opened and kicked charge onto the
   plates (review finding Q2). The convert bench at ff_hot read 69 for 60 and 139 for 130.
   Both were mended together: the vref gate now rises to vdd - Vth through a follower, and
   the precharge waits for en to fall (nand of s_n and en_n). The same bench then gave every
   code exact.

Cycle-0 level too high at tt
   With the start switch on its cycle-0 pulse the capacitor no longer lost charge, and the
   shared level rose to 0.915 vdd. The input NMOS then held 1.948 V with the input at -0.3 V.
   A 1.7 x 1.7 um MIM capacitor from the gate node to cbot brings the level to about
   0.87 vdd. It sits on cbot, so the lift keeps its charge.

Plate below vss at the return to mid-scale
   Once the gate-stress bench set every fine bit at the end of a code-1023 search and
   returned them at 17-18, as the logic does, and counted each conversion's own end against
   its input, tt read 1.99 V for the 1.2 V input. The plates that fall at that edge step
   vtop down by about 0.5 V, and the terminator's bottom plate, held on vss by a switch
   whose gate is at vdd, is kicked 0.19 V below vss. ss_cold read 1.79 V.
   Three changes were run at tt. Returning the coarse register at 17-18 and the fine one at
   18-19 halved the kick (1.91 V). Slowing the vss switches' turn-on with L = 1 or L = 2
   pull-ups in their nor gates made it worse (2.10 and 2.26 V): the weak pull-up lets the
   plate's swing couple onto the switch gate. The fix keeps the finished coarse code on the
   plates until the next acquisition and returns the coarse register at 0-1, where its
   switches are off and the plates sit on vin, so no coarse plate moves at the end of a
   conversion. The fine DAC still returns at 17-18. Gate-stress bench, extracted array:
   1.89 V at tt, 1.74 V at ss_cold, 2.09 V at ff_hot.

Low codes one LSB high at ss_cold
   The convert bench at ss_cold read 61 for 60, 214 for 213 and 256 for 255 (extracted
   array), and tt and ff_hot stayed exact. The sample itself was right: in a shorter deck
   with five of the levels and every DAC node saved, the plates sat within 0.05 LSB of the
   source at the edge, and vtop - vhold at a given DAC state did not move between the
   sampling edge and the last decision. What moved the codes was the fixed offset of the
   whole chain, which came to about +0.45 LSB at ss_cold against about +0.2 LSB at tt.
   Three parts add up.

   - At the release vtop sits 0.14 mV (ss_cold) to 0.27 mV (tt) below vhold. The reset
     switch's 32/85 device ratio no longer balances the injection since the preamp pair
     grew. vtop's whole capacitance is 1.77 times that of the coarse units, so this reads
     as +0.2 LSB at both corners.
   - The comparator's threshold sat at +0.2 mV of vtop - vhold at ss_cold (decisions at
     +0.195 mV went one way, at +0.211 mV the other) and below +0.06 mV at tt. The
     comparator alone, loaded by the extracted array, put it at +0.12 mV at ss_cold and
     +0.035 mV at tt, and at +0.03 mV at ss_cold once vhold carried vtop's capacitance.
     The evaluation edge kicks both preamp outputs together, and the pair's gate-drain
     capacitance carries that kick back onto vtop (about 2 pF) and vhold (about 0.9 pF),
     which move by different amounts. The slow latch at ss_cold lets that difference reach
     the decision.
   - The four vx bits together weigh about 0.2 LSB low, so a level whose fine code uses
     several of them ends that much higher. A fine code within 2 LSB of 64 uses none, which
     is why those levels stayed exact.

   At ss_cold a level that uses the vx bits then crosses into the next code, and which
   ones cross moves with a hundredth of an LSB: after the changes below (Gear integration,
   the vref well on vdd, the hvt precharge device) ss_cold read 61 for 60 and 213 and 255
   exactly, and with the lvt follower tried on the way it once read every level exactly.

   Coupling vtop to both preamp outputs by 40 to 60 fF in all cancelled the kick in the
   comparator alone (threshold within 0.03 mV of zero at ss_cold), but it also carries the
   outputs' common mode onto vtop alone, which moved vtop - vhold by 0.2 to 0.3 mV between
   the release and the first decision in the same runs, so it was not built. Neither large
   part is in the sampling path, and the two must be mended together. vhold needs about
   vtop's capacitance to take the kick equally, and that moves the injection balance that
   the reset switch with its equalising gate must be sized for.

   The resized bridge took out the vx part, and the equalising reset with its vhold dummy
   moved the release step. In the CI run after those changes and the preamp's earlier
   turn-on every conversion at ss_cold was exact. The fixed offset then sat near -0.5 LSB
   at tt, where 853, 980 and 769 read one low with mid-scale exact (1 LSB, inside the row),
   and ff_hot read every code one low with mid-scale, so 0 LSB after the offset. The
   comparator's kickback onto the unequal vtop and vhold capacitances was not mended.

Lift drooping at ff_hot
   With the input at vdd the lifted gate sat 1.45 V above the input at the start of the
   acquisition at ff_hot and 0.97 V at its end (sample_gate alone, Gear with 0.2 ns steps).
   The precharge device MCH, standard-Vt with its gate on hgate, which follows ctop, leaked
   about 30 nA from the lifted ctop into the precharge node and on into vdd through the
   precharge switch. MCH is now hvt, which cuts that leak to about 0.5 nA, and the lowest lift
   at ff_hot became 1.34 V. The start is unchanged.

Vref leak into a low input at ss, 125 C
   The settling bench's down step (1.2 V to 0.07 V from coarse code 110) read 0.52 LSB at
   ss_cold, 125 C (extracted array). The pin and the plates sat 0.23 to 0.33 mV above the
   source at the edge and were still falling. Each coarse vref device is lvt with its well
   on vref, and its gate rises only to vdd - Vth through the follower, which at ss, 125 C
   is about vref, so the eight devices leaked about 0.2 uA into plates at 0.07 V, out
   through the input gates and 1 kOhm. An lvt follower cured it (gate 1.36 V, 0.18 LSB) but
   raised the oxide figure at ff_hot with the input 0.3 V below vss from 2.09 to 2.25 V, and
   a standard-Vt vref device left bit 0 at 0.52 V of 1.2 V 26 ns after its step at ss_cold.
   The well now sits on vdd, whose back bias raises the device's threshold. The down step
   then read 0.25 LSB at 125 C, and bit 0 settled within 26 ns at -40 C. An input at vdd no
   longer forward-biases the drain into vref, and its current into vref at ff_hot fell from
   71 to 42 uA (gate-stress bench). The oxide figure at ff_hot stayed at 2.09 V.

Lift lost over mismatch at ss_cold
   ``make offset-corners`` at ss_cold read codes 483 to 494 for the mid-scale input in one
   mismatch sample and 496 to 510 in another, 6.49 mV sigma over the 20. In both the input
   gates stayed near 0.93 V through acquisition, about 0.3 V over vin, and the bottom plates
   reached 0.563 V of 0.600 V. The start switch MTHI, whose gate comes through a pass device
   at vdd - Vth (0.67 to 0.70 V at ss_cold as the fight began), lost to its keeper MTHO, whose gate hgate was kicked
   0.15 V below vss as bst_b fell. MTHO's current then emptied the capacitor into cbot, as
   under "Lift lost at ss_cold" above, which had been sized with nominal devices. Widening
   MTHI to W = 4 with MTHO at L = 2 lost the lift in both samples. The pass device is now
   lvt, so MTHI's gate reaches 0.81 V at ss_cold before cbot moves (first sample of the
   bootstrap bench, CI run); both samples then lifted by 1.32 V in both
   acquisitions. The gate-stress bench at tt reads 1.91 V with the input 0.3 V below vss
   (was 1.89 V). A bench of two acquisitions from power-up now runs over 20 mismatch
   samples at every corner (``bootstrap_lift_mismatch``). Before the mend it lost the lift
   in 7 of 20 samples at ss_cold with Gear and 2 ns steps, in 2 of 20 with 1 ns
   trapezoidal steps and in none with 2 ns trapezoidal steps, so it integrates with Gear.
   After it, the lowest lift over the 60 runs is 1.29 V (``doc/runs/bootstrap_mismatch.txt``).

Equalising reset
----------------

These came with the equalising reset, in which a transmission gate joins vtop and vhold
for the whole reset and only vhold is tied to vcm. Runs on the extracted array.

vhold stepped 6 mV below vtop at release
   With the gate (W = 4, L = 0.5) and the tie (W = 2) released together, the injection
   bench read vtop 4.1 mV and vhold 10.2 mV lower 60 ns after release at tt. Half of the
   gate's channel charge and half of the tie's land on vhold, about 0.9 pF, against half
   of the gate's on vtop, about 1.9 pF. Opening the tie first and slowing the gate's
   fall with an L = 4 inverter cut this only to 4.2 mV, because the gate shut within
   about 1 ns, before it had shared the tie's charge. A dummy on vhold (W = 2.2, on an
   inverted reset) now takes the excess back. The injection bench reads 0.08 mV at tt,
   0.11 mV at ss_cold and 0.24 mV at ff_hot, with both plates stepping alike by 2 to 5
   mV. Half-size dummies on both plates removed that common step too, but the one on
   vtop failed the gate-oxide check (below).

Gate oxide of the equalising gate
   The gate-stress bench at tt read 2.02 V from gate to drain of the gate's PMOS, 10.5
   ns after the sampling edge of the conversion with the input at vdd. Its gate sat at
   vdd on the inverted reset, while the coarse plates leaving vdd took vtop to about
   -0.22 V. A dummy on vtop, on the same inverted reset, held the same voltage. The PMOS
   gate now rises through an NMOS pass device to vdd - Vth, which still holds the PMOS
   off at the highest vtop of a conversion, and vtop has no dummy.

Weak vcm source against the preamp's turn-on
   With the planned divider (37 kOhm at ss_cold, 12 uA while enabled) the settling bench
   at ss_cold read 1.11 LSB at -40 C and 0.88 LSB at 125 C. The preamp turns on in cycle
   4, and its pair's channel charge lifts vtop and vhold by 90 to 120 mV. The divider's
   130 ns time constant leaves the pair falling by about 0.3 mV/ns at the sampling edge,
   so the bottom plates lag vin across the input path and vtop lags vhold across the
   gate. The plan's lag budget counted only the acquisition's charge step in cycle 0.
   Scratch runs of the settling deck with the cells swapped gave these figures at -40
   and 125 C. With half-size dummies on both plates the same divider read 0.60 LSB at
   -40 C. A gate of W = 16 on it read 0.15 LSB at -40 C but 0.40 LSB at 125 C, where the
   input path's lag dominates. An 18 kOhm divider with the W = 4 gate read 0.28 and 0.52
   LSB, and a 12 kOhm one 0.19 and 0.37 LSB. With 12 kOhm and one dummy on vhold the
   bench read 0.35 and 0.41 LSB and the power bench 65.8 uW at tt. The leakage match
   below raised the 125 C figure to 0.50 LSB, and the divider became 9.6 kOhm at tt and
   10.5 kOhm at ss_cold, about 43 uA while enabled, about 22 uW over the planned divider.
   Once the preamp turned on in cycle 1 (next note), the planned divider (34 kOhm at tt,
   37 kOhm at ss_cold) read 0.09 LSB at -40 C and 0.16 LSB at 125 C at ss_cold (settling
   bench, extracted array) and is the divider now built.

Preamp kick at the sampling edge
   Merged with the two-way settling bench, which weighs vtop by its whole capacitance, the
   9.6 kOhm divider read 0.81 LSB at ss_cold, 125 C on the up step and 0.28 LSB on the down
   step, in which the bench had left the preamp on. The difference was the preamp's turn-on
   250 ns before the edge. The logic now enables the preamp from cycle 1, and the settling
   bench switches it off before each acquisition and on in cycle 1 as the logic does. Both
   steps then read 0.31 LSB at -40 C and 0.38 and 0.28 LSB at 125 C, most of it the fixed
   release step that the offset row carries. The change was reviewed before it was built
   (design review, P1 to P3).

Plates leaked apart at ff_hot
   The leakage bench at ff_hot (extracted array) read a drift of vtop - vhold of 0.22
   LSB with the input at 0 V and 0.31 LSB at 1.2 V over the fine search, against 0.01
   LSB with the old switches. vhold, about 0.9 pF, carried 3.0 um2 of n+ diffusion from
   the gate, the tie and the dummy, and vtop, about 1.9 pF, only 1.2 um2, so vhold fell
   faster at 125 C. With that cell the convert bench at ff_hot read every level one or
   two codes low (1 LSB after the mid-scale offset), where the old switches gave every
   code exactly. The gate and the tie now have two fingers with vhold on the shared
   diffusion, the dummy is W = 1.22, L = 1 for the same charge with half the diffusion,
   and an always-off diffusion of W = 3 on vtop matches the rest. The fine-search drift
   is -0.004 and 0.042 LSB.

Comparator and bias
-------------------

Bias current too low
   A 2/2 diode needed 1.26 V of Vsg and carried only 2.3 uA. The diode became W = 4, L = 1
   with a shorter resistor.

Preamp gain of 1.6
   The W = 30, L = 3 pair ran in moderate inversion. W = 80, L = 1.2 keeps the area and
   gives a gain of 4.0 at tt.

Power-down leakage in the bias cell
   An off pfet_01v8 of L = 0.15 leaked 0.22 uA/um at ff, 125 C, 0.64 uA in all. Every PMOS
   that can sit off with the full supply across it now has L = 0.35.

vcm switch leakage
   In a real power-down vcm rests near 0.67 V on its decoupling capacitor, which an
   operating point does not show, and the top switch leaked 0.19 uA. The switch became
   W = 16, L = 0.35. Power-down figures come from transients only.

Preamp noise over budget
   The preamp's 150 MHz bandwidth gave 0.22 to 0.26 mV rms at vtop. A MIM capacitor on each
   output now limits the noise bandwidth.

Latch offset
   The StrongARM pair gave 1.5 mV referred to the preamp input at ss_cold. The pair was
   doubled to W = 12.

The vcm source misses its power line
   A vdd/3 divider whose Thevenin resistance stays under 5 kOhm at the high-resistance
   corner takes 40.5 uW at 25% duty, over the 36 uW line of the budget. We kept the
   impedance, because it sits inside the acquisition loop, and the total power still has a
   wide margin.

Power-down leakage of the switch drivers
   At ff, 125 C the power-down current was 4.18 uA against the 2 uA stretch row. Split
   supplies showed the eight coarse switches drawing 2.92 uA and sample_gate 0.85 uA,
   through off pfet_01v8 devices of L = 0.15 in their local gates. Every such logic PMOS
   in coarse_switch, fine_switch and sample_gate is now pfet_01v8_hvt, and the figure fell
   to 0.73 uA.

Attenuation on vtop lower than planned
   vtop moves by about 0.61 of the input, not 0.78, because the preamp pair adds about
   0.5 pF. A 64 LSB step gave 45.2 mV at vtop. The comparator's offset and noise grow by the
   same factor at the input. The offset row still holds (8.0 mV against 12 mV).

Offset above the 8 mV target at ff_hot
   On the extracted array the offset row read 11.07 mV at tt in a CI run whose log was not
   kept. Block
   runs (``make offset-blocks``) gave the comparator 1.72 mV sigma at vtop at tt and
   2.33 mV at ff_hot, the preamp 1.67 mV and the latch 1.4 mV at ff_hot. Attempt 1 doubled
   the preamp pair to 160/1.2 with 39 kOhm loads and quadrupled the StrongARM pairs: the
   comparator fell to 1.03 mV and the converter to 7.32 mV at tt, 7.12 mV at ss_cold and
   8.73 mV at ff_hot. Attempt 2 (pair 320/1.2) cut the comparator to 0.78 mV but lowered
   the attenuation from 0.66 to 0.62, and ff_hot rose to 9.41 mV. Attempt 3 (50 kOhm loads)
   gave 8.63 mV. The converter's code offset follows the comparator's residue at vtop
   (correlation 0.98 over the samples of attempt 2), which is about 1.3 times the block
   bench's sigma. Attempt 1 is kept; with the final input path ``make offset-corners`` gives
   7.05 mV at tt, 6.54 mV at ss_cold and 8.83 mV at ff_hot, so ff_hot stays above 8 mV.
   The larger pairs slowed the comparator: its delay at ss_cold, -40 C rose from 3.3 to
   9.2 ns against the 20 ns row (CI).

Offset with the equalising reset and a stiff vcm source
   ``make offset-corners`` on the equalising reset with the 9.6 kOhm divider read 9.32 mV
   at tt (sigma 3.07 mV) and 13.16 mV at ff_hot (sigma 4.01 mV), over the 12 mV of the offset
   row, which CI judges at tt; ss_cold lost two samples to the unlifted input gates above
   (``doc/runs/offset_corners_9k6_divider.txt``). The code offset followed vtop - vhold at
   the last decision (correlation 0.995 at ff_hot), whose sigma there, 1.82 mV, was twice
   the comparator's in its block bench (0.93 mV, ``make offset-blocks``). Scratch runs of
   two ff_hot samples with the preamp's devices nominal moved their offsets from -9.4 to
   -3.5 mV and from 5.3 to -1.8 mV, and with the latch nominal by 2.1 and 0.6 mV, so the
   preamp's mismatch weighed about twice as much in the converter as in its block bench.
   With the 37 kOhm divider and the mended start the same seeds read 6.52 mV at tt, 5.78 mV
   at ss_cold and 8.30 mV at ff_hot, and vtop - vhold at tt fell to 1.0 mV sigma, the block
   bench's figure. Why the stiffer source doubled the preamp's share was not isolated. With
   the 2.4 uA bias, ``make offset-corners`` gives 6.49 mV at tt, 5.97 mV at ss_cold and
   8.41 mV at ff_hot (``doc/runs/offset_corners.txt``). Four pairs from 100/1.2 to 240/1.2
   read 8.40 to 8.76 mV at ff_hot (``doc/runs/offset_attempts_ff_hot.txt``): the
   input-referred sigma stays at 2.35 to 2.44 mV over that range, so the pair alone cannot
   reach 8 mV. The mean at ff_hot (-1.3 mV) takes over a third of the margin, and the
   comparator offset itself needs an offset store to fall further; both are left open.

Capacitor array layout
----------------------

These came from the array's own configuration (``signoff run signoff/array.toml``) on the
extracted layout, with nominal devices.

vx too heavy at ff_hot
   The bit-weight row read 0.32 LSB at ff_hot because vx carried 10.2 fF to ground. Its
   metal5 exit crossed two dummy plates, and the fringe of the vx plates reached the
   substrate. The bridge now reaches vx through a metal4 link in the gap beside it, vx
   leaves along a gap between rows, and each cluster cell has a metal2 plate on its own
   bottom net. vx fell to 6.4 fF to ground.

Unratioed coupling from vtop
   Early versions coupled up to 0.27 fF from vtop to single bottom-plate nets (bf7 +0.18 fF,
   bc0 -0.22 fF). A lone metal5 bar loaded only the two columns beside it, the first and
   last rows had no bar on one side, and vtop's fringe reached the bottom-plate tracks in
   the gaps. vtop now has a metal5 bar over every gap, carried on to the dummy rows, and a
   vss metal2 sheet covers the tracks. The worst fell to 0.09 fF (bc3).

Notch at the bridge
   KLayout and Magic both flagged met3.1 at a 0.2 um notch beside the bridge's corner tab.
   The tab was enlarged.

vx pin away from the reset switch
   vx left the array's left edge, vhold its right and vtop its top, so the one reset switch
   that drives all three needed about 100 um of vx wire that no netlist held. The hold block
   moved to the far left and the vx cluster to the top between it and the DAC block, and all
   three pins now leave at the top edge on their metal5 bars. The core carries 2 fF for the
   short vx wire that remains to the switch.

vtop coupling after the move
   With the vx cluster at the top and the bridge on its second row, the worst unratioed
   coupling from vtop rose from 0.090 to 0.101 fF (bc3), above the new 0.1 fF row. The
   bridge's vtop link had run beside two bc1 units on the DAC block's middle row, and
   without it bc1 lost 0.028 fF and the mean fringe fell. The cluster was reordered so that
   the bridge sits on that middle row again, and the worst is back at 0.090 fF.

vx bits light together
   With a unit-sized bridge the four vx bits read 1.5 to 2.0% light at tt, because vx also
   carries 6.9 fF of wiring beyond each unit's own fringe. Each bit passed the bit-weight
   row, but the errors added to a step of +0.24 LSB every 16th code and +0.27 LSB at the
   fine MSB. The bridge is now one 3.03 um MIM, sized from the extraction, and the worst
   fine step is 0.018 LSB at tt and 0.060 LSB at ff_hot.

Model
-----

Model residues off at large differences
   The first residue comparison read 0.92 LSB at tt: the late fine decisions agreed within
   0.01 mV, while the first two, with 25 to 38 mV on vtop - vhold, were 0.25 to 0.58 mV
   off, of the same sign for either sign of the residue. The pair's common source rises
   with the square of its input difference and pulls both plates through their gates. Two
   more trials of the offset block run step vtop by 40 mV either way, and the model's vhold
   follows vtop by hold_follows less hold_square times the square of vtop's step. tt then
   read 0.15 LSB.

Logic and flow
--------------

Clamp in Icarus
   Icarus stopped on the clamp of donresi_combine ("constant selects in always_* processes
   are not fully supported"). The clamp is now a continuous assignment.

Thin hold slack
   Hold slack was 0.08 ns because the 0.5 ns clock uncertainty applied to hold too, and the
   flow buffered the reset paths. Hold now has its own 0.1 ns uncertainty and the flow a
   0.2 ns hold margin.

OpenROAD report crash
   ``sta::max_fanout_violation_count`` crashed unless a fanout report had run first. The
   report script runs ``report_check_types -max_fanout`` before it.

Benches
-------

Convert bench too slow
   With ``tran 1n`` ngspice held its step at 1 ns, and ten conversions took 5.5 minutes at
   tt. A 10 ns print step lets the step grow between edges. It gave the same ten codes with
   stand-in input gates, and vtop moved by 0.2 to 0.3 mV, the same at every conversion.

Bootstrap start in the convert bench
   In one CI run on the extracted array the bootstrap top plate read 1.625 V through the
   1.25 V and 1.15 V acquisitions at ss_cold, that is no lift, while a rerun lifted both.
   The start takes about a nanosecond. When bst rises, MTHI pulls zhold onto cbot against
   the keeper MTHO, MTH then lifts hgate from ctop, and MIN at once pulls cbot up toward
   vin, which takes MTHI's drive away (its gate stops at vdd - Vth) while MTHF takes over.
   The keeper loses by far, and the capacitor starts from the same state after every
   conversion, reset or power-down, because the precharge returns ctop to vdd before the
   cycle-0 share brings it to 0.87 vdd. What varied was the integration. sample_gate alone
   at ss_cold, with six input sequences (0.6 to 1.25 V, -0.3 to 1.15 V, vdd to 0.15 V,
   0.07 V to vdd, 1.25 to -0.3 V, 1.0 to 1.0 V), lifted at every start with Gear and
   0.2 ns steps, the gate 1.275 to 1.331 V above the input. Trapezoidal integration with
   the convert bench's 10 ns steps gave 1.24 to 1.37 V for the same starts, and 1.09 V
   once with MTH widened, and Gear with 10 ns steps scattered as much. Gear with trtol=1
   stayed within 13 mV of the 0.2 ns run at every start at ss_cold and within 27 mV at
   ff_hot, and the convert bench now runs with it. A deck of five of its conversions at
   ss_cold took 162 s of CPU time with it against 120 s without.

Settling bench stepped up only
   The settling bench stepped the plates up from vss only, while in the convert bench the
   low levels follow conversions that leave 48 units on vref, and it counted the error held
   on vtop as if vtop carried only the 64 coarse units. It now also steps down, 1.2 V to
   0.07 V from coarse code 110, and weighs vtop - vhold by all of vtop's capacitance over
   the 64 units. The bench measures that weight at its end, where bit 0 moves 8 units to
   vref and lifts vtop across vhold (1.77 at ss_cold, -40 C, and 1.88 at 125 C). The
   first run of the new bench found the vref leak under Sampling.

Benches that copied the core
   The gate-stress bench wired its own copy of the analog core, and the injection bench
   still carried the core's wire loads from before the array was drawn (30 fF on vtop, and
   vx loads that the extraction now holds). The gate-stress bench now instantiates
   ``donresi_core`` and its post script finds the cells at any depth; the injection and
   comparator-offset benches carry the core's present wire estimates. The gate-stress
   figure at tt with a 1.2 V input moved from 1.942 to 1.930 V, and the block offsets did
   not change at the recorded precision.

Logic on transistors took the wrong clock edge
   With the synthesised logic on kit cells, the first power bench run gave strobes 4.75 us
   apart and code 588 for the mid-scale input at tt. Run alone with the bench's 10 ns print
   step, the flip-flops also switched on falling clock edges, because ngspice crossed each
   gated clock edge in one long step. A lower chgtol did not cure it (1e-16 in the power
   bench at tt, 1e-17 with the logic alone at ff_hot), while a 0.25 ns step limit did, at
   twice the time. The power and power-down
   benches now write the clock as a PWL with points every 0.25 ns from each edge to 6 ns
   after it, which keeps the long steps between edges. The logic alone then switched on
   rising edges only at ff (1.98 V) and ss (1.62 V), both at 125 C, and the power bench
   gives strobes 5 us apart and code 512 at tt (scratch decks and ``signoff sim``,
   extracted array).
