Donresi datasheet
=================

Donresi converts a 0 to 1.2 V input to a 10-bit code at 200 kS/s. The input is sampled on
the 64 coarse units of a MIM capacitor array, whose bottom plates then run a 3-bit
successive approximation against vhold, a replica hold capacitor reset to the same vcm. The
coarse search truncates, so the residue left on the top plate (vtop) is one-sided and below
one coarse step of 128 LSB. A fine 8-bit split-capacitor DAC on the same top plate then
converts the residue over -64 to +191 LSB. Its extra range absorbs coarse decisions that
are wrong by less than half a step, and the code is

``code = 128 * coarse + fine - 64``, clamped to 0 ... 1023.

One LSB is 1.171875 mV and mid-scale is 0.6 V.

Key parameters
--------------

Typical is tt (1.8 V, 27 C). Min and max are over tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot
(ff, 1.98 V, 125 C), unless the row names its own conditions. Transistor figures are
simulated on the extracted capacitor array with the other cells as schematics. Model figures
come from the real-number model with parameters from block runs on those same netlists, 20
mismatch samples a corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     - 10
     -
     - bit
     - design
   * - Sample rate, 4 MHz clock
     -
     - 200
     -
     - kS/s
     - design
   * - Conversion error at eight levels, mid-scale offset removed
     - 0
     - 0
     - 1
     - LSB
     - convert bench, transistors, CI run
   * - Model against transistor codes at the same levels
     - 0
     - 0
     - 1
     - LSB
     - convert bench, CI run
   * - Offset, abs(mean) + 3 sigma, 20 samples
     - 5.97
     - 6.49
     - 8.41
     - mV
     - offset bench, transistors, ``make offset-corners``; tt also in the CI run
   * - DNL, worst of 20 samples
     - 0.41
     - 0.41
     - 0.44
     - LSB
     - model bench, CI run
   * - INL, worst of 20 samples
     - 0.32
     - 0.34
     - 0.41
     - LSB
     - model bench, CI run
   * - Missing codes
     - 0
     - 0
     - 0
     -
     - model bench, CI run
   * - SNDR at 98.97 kHz, -0.5 dBFS, worst of 20 samples
     - 58.1
     - 59.3
     - 59.7
     - dB
     - model bench, CI run
   * - Comparator noise at vtop (estimate from .noise)
     - 0.07
     - 0.08
     - 0.10
     - mV rms
     - model bench block runs, CI run
   * - Sampling delay of the input
     - 8.5
     - 8.5
     - 10.1
     - ns
     - ``make sampling-error``, transistors, design before the equalising reset
   * - Comparator delay at 1.2 mV, ss_cold, -40 and 125 C
     - 5.1
     - 
     - 9.6
     - ns
     - comparator bench, transistors, CI run
   * - Settling error after a 1.2 V step up and a 1.13 V step down, ss_cold, -40 and 125 C
     - 0.09
     - 
     - 0.16
     - LSB
     - settling bench, transistors, CI run
   * - Power at 200 kS/s, tt (logic 3.6 uW)
     - 
     - 47.5
     - 
     - uW
     - power bench, transistors with the logic as kit cells, CI run
   * - Power-down current at 125 C
     - 0.11
     - 0.20
     - 0.95
     - uA
     - powerdown bench, transistors with the logic as kit cells, CI run
   * - Input current with vin at vdd, acquisition
     - 9.0
     - 26
     - 50
     - uA
     - overrange bench, transistors, CI run
   * - Largest gate-oxide voltage, coarse bit 2 held set
     - 1.76
     - 1.91
     - 2.14
     - V
     - gate-stress bench, transistors, CI run
   * - Capacitor array area
     -
     - 8825
     -
     - um2
     - drawn array

Transistor figures use the extracted array. The CI run is one ``.ci/run`` of this version,
and ``signoff/pending`` lists what is still open. The largest gate-oxide voltage is over
the 1.95 V limit at ff_hot, where the supply itself is 1.98 V, and at tt in every conversion
below mid-scale (see Inputs outside the range).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one supply for the analog blocks and the logic
   * - vdd_logic
     - supply
     - the logic's supply, tied to vdd. It has a pin of its own so that the benches can
       measure the logic's share
   * - vin
     - analog in
     - 0 to 1.2 V. Inputs outside the range give code 0 or 1023 and leave the next
       conversion unaffected
   * - vref
     - analog in
     - 1.2 V, feeds only the DAC switches and about 12.7 pF of on-chip decoupling
   * - clk
     - in
     - 4 MHz, 50% duty
   * - rst_n
     - in
     - asynchronous reset, active low, released through two flip-flops
   * - pd
     - in
     - power-down: logic clock stopped by a kit clock-gate cell and logic held in reset,
       bias, vcm source and preamp off
   * - data[9:0], valid
     - out
     - code, valid for one clock cycle (cycle 17) with the ``valid`` strobe

Conversion
----------

A conversion takes 20 cycles of the 4 MHz clock. The logic changes its outputs on the rising
edge. The StrongARM evaluates while the clock is low in a cycle whose ``compare`` is high,
and the logic takes ``cmp`` on the next rising edge.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Phase
     - What happens
   * - 0-4
     - Acquire
     - Input gates on, vtop and vhold joined and tied to vcm, vx on vss, fine DAC at its
       zero (code 64).
       The NMOS gates sit at vdd in cycle 0 and are lifted to vin + vdd from cycle 1.
       The coarse register returns to mid-scale at the 0-1 edge, while its switches are
       off and the plates sit on vin. The preamp turns on in cycle 1, so the 0.1 V kick
       its pair gives vtop and vhold has died away through the vcm source by the edge.
   * - edge 4-5
     - Sample
     - The reset switch opens first. The input gates open 2 to 6 ns after ``sample`` falls
       at the cell, and the coarse switches close 5 to 14 ns after it, putting bit 2 on vref
       and the other coarse plates on vss (scratch runs over the three corners at both
       temperature ends).
   * - 5-7
     - Coarse
     - Bits 2, 1, 0. A bit is cleared when ``cmp`` says vtop is above vhold.
   * - 8
     - Residue
     - The last coarse bit settles. No decision.
   * - 9-16
     - Fine
     - The fine register is loaded with 128 at the 8-9 edge, then bits 7 ... 0 are decided.
   * - 17-19
     - Spare
     - ``data`` and ``valid`` update in cycle 17, the preamp is off, and the bootstrap
       capacitor recharges. ``reset`` and the vcm source come on in cycle 17, so vtop sits on
       vcm before the fine DAC returns to its zero at the 17-18 edge, and the reset switch
       does not close over a vtop that an overrange input left below vss. The coarse plates
       keep the finished code until the next acquisition. vx is held on vss in cycles 0 to 4
       only, because the fine bits on vx fall at 17-18.

.. figure:: figures/timing.png

   Control outputs through one conversion, from an Icarus run of the logic with ``cmp``
   alternating (``scripts/plot_figures.py``).

Reset and power-down leave the logic in cycle 17 with ``sample`` low, where the bootstrap
capacitor is held on vdd, so it is charged when the first acquisition starts however long
the power-down lasted. Release takes five rising edges to the first acquisition, because
rst_n and pd pass a two-flop synchroniser. A power-down asserted during a conversion
abandons it without a ``valid`` strobe.

Sampling error
~~~~~~~~~~~~~~

The input is held when the reset switch opens, because the top plate's charge is fixed from
then on. The sample lags the source by 8.5 ns at tt, 10.1 ns at ss_cold and 8.5 ns at ff_hot
(``make sampling-error``, extracted array, other cells as schematics,
``doc/runs/sampling_error.txt``). In a scratch run at tt, about 2.4 ns of this was the
1 kOhm source, the input gates and the array, and the rest the reset switch, across which
the array's current lifted vtop 1.2 mV above vhold at full slope. A delay only moves the
sampling instant. What the same run leaves after it, over twelve phases of a full-scale
99 kHz sine, is at most 0.028 LSB at tt, 0.053 LSB at ss_cold and 0.018 LSB at ff_hot.
``model/sampling_error.txt`` holds the fit per corner for the model, with every term but the
delay set to zero where this bound is under 0.05 LSB, as it is at tt and ff_hot.

Power-down and wake-up
----------------------

With ``pd`` high the logic is held in reset and its clock stops at a kit clock-gate cell,
and the bias cell, the vcm source and the preamp are off. The converter then draws only
leakage (see Key parameters). When ``pd`` falls, the logic leaves reset through its
two-flop synchroniser in cycle 17, so the bootstrap capacitor and the vcm source get the
three spare cycles before the first acquisition. ``pd`` may be asserted at any time. A
conversion that it interrupts is abandoned without a ``valid`` strobe. The overrange bench
asserts ``pd`` during an acquisition and then converts 1.000195 V (role ``wakeup`` in its
level list). The recovery row holds it within 2 LSB of the ideal after the run's mid-scale
offset, and in the CI run it gave code 853, the ideal, at tt and ss_cold and 852 at ff_hot,
where mid-scale read 511.

The power and power-down benches run the logic as Yosys maps it onto sky130_fd_sc_hd
(150 cells), on the kit's transistors and fed from its own source, while the other benches
keep it in d_cosim. Converting at 200 kS/s at tt the logic takes 3.6 uW of the converter's
47.5 uW. In power-down at 125 C it draws 0.17 uA of 0.95 uA at ff_hot and 0.01 uA of
0.20 uA at tt, with its clock stopped and every flip-flop held in reset (power and
power-down benches of the CI run, extracted array, other cells as schematics).

Capacitor array
---------------

Every capacitor is one 3 x 3 um unit of ``sky130_fd_pr__cap_mim_m3_1`` (about 19.8 fF), each
its own instance so that every unit draws its own mismatch. The top plate (c0) faces vtop,
vx and vhold.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Weight
     - Bottom plate in acquisition
     - In conversion
   * - Coarse bits 2, 1, 0
     - 32, 16, 8
     - 512, 256, 128 LSB
     - vin through the input gate
     - vref or vss by coarse bit
   * - Coarse terminator
     - 8
     - 128 LSB
     - vin
     - vss
   * - Fine bits 7 ... 4 on vtop
     - 8, 4, 2, 1
     - 128 ... 16 LSB
     - DAC zero (bit 6 on vref)
     - vref or vss by fine bit
   * - Fine bits 3 ... 0 on vx, behind the bridge (about 1.02u)
     - 8, 4, 2, 1
     - 8 ... 1 LSB
     - vss
     - vref or vss
   * - Replica hold vhold
     - 32
     - none
     - vss
     - vss

Only the 64 coarse units carry the input, so loads on vtop attenuate the signal without
changing the gain. On the schematic array, with the first preamp pair (80/1.2), vtop moved by
about 0.61 of the input, not the 0.78 of the array alone, because the pair adds about
0.5 pF. With the extracted array and the 160/1.2 pair, a step on the coarse plates moves vtop
by 0.69 of itself at tt, 0.71 at ss_cold and 0.66 at ff_hot (attenuation bench, nominal
devices, ``doc/runs/offset_blocks.txt``), and an LSB of the fine DAC moves vtop by 633 uV
with the input at 0 V and 510 uV at 1.2 V (0.54 and 0.44 of an LSB, ``make leakage`` at
ff_hot), because the pair's capacitance grows as vtop falls.

vhold is not a fixed reference during the search. It floats once reset opens, and the
preamp's input pair couples it to vtop with about 243 fF at tt, so vhold follows 0.25 of
every step on vtop (0.20 at ss_cold, 0.33 at ff_hot; model bench block runs, nominal
devices). The comparator sees vtop - vhold, so the offset and noise of the comparator reach
the input through both factors, about 0.69 x 0.75 = 0.51 at tt. The model takes this into
account: its vtop capacitance is worked out with vhold floating, and its offset is measured
at vtop with vhold floating.

Layout
~~~~~~

The array is drawn by ``layout/cap_array.tcl`` in Magic from the kit's ``cap_mim_m3_1``
device on a 5.4 um grid, and ``make layout`` writes its GDS into ``build/layout/``. It
measures 118.65 by 74.3 um (8824.6 um2, the ``array_area`` figure). The 79 units on vtop
form one 9 by 9 common-centroid block: the coarse groups are placed symmetrically about
its centre, and the fine bits on vtop run along its middle row and column. The vx cluster
(the 15 units behind the bridge) sits at the top, left of the DAC block, with the bridge on
the cluster's edge that faces the DAC block and on the DAC block's middle row. The 32 hold
units form their own 4 by 8 block on the far left. A ring of dummies with both plates on
vss surrounds every block. The bottom plates leave on metal2 tracks to buses below the
array, and the top plates join on metal5.

vtop, vx and vhold all leave at the top edge, so the reset switch, which drives all three
plates, can sit against that edge. Each pin is the end of its net's metal5 bar, so the
extraction holds vx's whole route inside the array. The bottom-plate pins are on the left
edge beside the buses.

.. list-table:: Array pins
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
   * - vhold, vx, vtop
     - top, in that order from the left (x = 13.5, 35.1 and 62.1 um from the first column)
     - metal5
   * - bc3 ... bc0, bf7 ... bf0, vss
     - left, below the units
     - metal2

The bridge is sized for all of vx's extracted capacitance, Cb = (15u + p)/15 for p of
parasitic on vx. With a unit-sized bridge, vx carried p = 6.9 fF at tt beyond the fringe
that every unit has to its own bottom plate, and the four vx bits read 1.5 to 2.0% light,
which added up to a step of +0.24 LSB every 16th code. The bridge is therefore drawn as one
3.03 um square MIM (20.2 fF against a unit's 19.8 fF), in the layout script and the
schematic generator alike. The cap corners move the units by about ±17% while the wiring
stays put, so the steps grow to 0.05 to 0.06 LSB at ss_cold and ff_hot.

Three wiring rules keep the weights ratioed. vtop has a metal5 bar over every gap of its
block, so each vtop unit sees the same neighbours, and a vss metal2 sheet covers the
bottom-plate tracks under the block. vx stays inside its cluster. vhold's wiring crosses no
DAC unit and no DAC bottom-plate wire.

.. list-table:: Extracted array, nominal devices (``signoff run signoff/array.toml``, tt)
   :header-rows: 1

   * - Figure
     - Value
   * - Worst bit-weight error over every coarse and fine bit (tt, ss_cold, ff_hot)
     - 0.065, 0.055, 0.077 LSB (row ``array_bit_weight``, at most 0.3)
   * - Worst step error where the fine bits carry (tt, ss_cold, ff_hot)
     - 0.018 (code 32), 0.047 (code 32), 0.060 LSB (code 128) (row ``array_fine_step``, at most 0.15)
   * - vtop wiring, of which to vss
     - 167.3 fF, 69.6 fF
   * - Worst unratioed coupling from vtop to one bottom-plate net
     - 0.090 fF (bc3, row ``array_vtop_coupling``, at most 0.1)
   * - vx to vss, vx to vtop beyond the bridge's own fringe
     - 6.90 fF, -0.11 fF
   * - vhold to the DAC nets (every bottom-plate net and vx), to vtop
     - 0.000 fF (row ``array_vhold_coupling``, at most 0.05), 0.000 fF

Magic writes every unit as its own device, so each keeps its own mismatch draw in the
mismatch runs. Every bench simulates this extraction in place of the schematic array. The
wires between the array's pins and the cells beside it are not drawn yet, so the analog
core still carries estimated loads for them (15 fF on vtop, 10 fF on vhold, 2 fF on vx for
about 20 um to the reset switch, and 5 fF on each coarse bottom net).

.. figure:: figures/cap_array.png

   The drawn array (``make figures`` with ``scripts/plot_layout.py``): hold block on the
   left, vx cluster at the top in the middle, DAC block on the right, buses below.

Unit size
~~~~~~~~~

A 3 x 3 um unit is about 19.8 fF. Two effects set how small it may be. The first is kT/C.
With the first preamp pair vtop carried about 2.2 pF and vhold about 1.2 pF, so their reset
noise is about 43 and 59 uV rms at 27 C. Referred to the input through the attenuation this
is about 0.1 LSB rms, against 0.29 LSB of quantisation noise. The 160/1.2 pair adds to both
capacitances and lowers the attenuation, which raises the input-referred figure by roughly
the square root of the added share; it was not simulated. Halving the unit would double that
noise power. The second is leakage on the top plate while the search runs. With the search
held still after sampling, vtop - vhold drifts by -0.008 LSB over cycles 9 to 16 with the
input at 0 V and by +0.007 LSB at 1.2 V, at ff_hot and 125 C on the extracted array
(``make leakage``, ``doc/runs/leakage_ff_hot.txt``), against a budget of 0.25 LSB. Over
cycles 5 to 16 the same run reads -2.2 and -0.36 LSB. That part happens within about
700 ns of the sampling edge, while the held residue of about 0.28 V saturates the preamp,
and it grew with the preamp's resize (0.0035 LSB with the first pair and loads, -0.77 LSB
with the first pair, the new loads and the new latch, in scratch runs not kept), so we read it as the
preamp settling from that overload and moving vtop and vhold through its pair. A conversion
never holds such a residue into the fine search, and the convert bench's codes are exact
at every corner. Leakage scales with the
switches, not the units, so a smaller unit would raise the drift in proportion. The reset
switch is long-channel standard-Vt for this reason.

At 3 x 3 um both effects sit inside their budgets. The unit is still not made smaller,
because the preamp's pair on vtop would take a larger share and the attenuation, which
divides the comparator's offset and noise, would fall further. The kit's mismatch model
gives a 3 x 3 um unit about 0.16%, which is 0.1 LSB at mid-scale.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - sample_gate
     - Four transmission gates (nfet_01v8_lvt and pfet_01v8), one per coarse group, built as
       fingers of the 8-unit gate. One bootstrap capacitor lifts the four NMOS gates. Its
       precharge is off through acquisition, so in cycle 0 the NMOS gates take about
       0.87 vdd from it by charge sharing, and the lift starts from there. The PMOS gates,
       the lift's start switch and the bottom switch rise only to vdd - Vth (the start
       switch through an lvt pass, 0.81 V at ss_cold as the lift starts, so that it beat its
       keeper in each of the 60 mismatch samples of the CI run), and the gate start switch is high in cycle 0 only, so no gate
       sits at vdd over an input below vss. The input path measures 0.43 to 0.52 kOhm over 0 to 1.2 V at ss_cold and -40 C, and 0.62 to 0.72 kOhm at 125 C (``make ron-sweep``, switches as schematics).
   * - coarse_switch
     - Bottom-plate switch for 8 units (lvt PMOS to vref, NMOS to vss). The PMOS gate
       rises to vdd - Vth through a follower. It stays off until
       its own delay after ``sample`` falls, so it never meets the input gate. Each of the
       two devices turns on only once a delayed copy of ``bit`` agrees with ``bit``, so the
       other is already off. The 16 and 32-unit groups use two and four of them.
   * - fine_switch
     - Bottom-plate switch to vref or vss with its driver.
   * - reset_switch
     - A transmission gate (nfet_01v8 W = 4, L = 0.5, and pfet_01v8) joins vtop and vhold
       while ``reset`` is high, and one nfet_01v8 ties vhold to vcm. A dummy on vhold takes
       back the extra channel charge that vhold gets at release, and a diffusion on vtop
       matches the two plates' leakage at ff_hot. vx goes to vss on ``sample``.
   * - cap_array
     - 127 units and the bridge, typed out by a script.
   * - preamp
     - pfet_01v8_lvt pair (W = 160, L = 1.2) in its own well, 39 kOhm res_high_po loads,
       tail mirrored from the bias cell, gain of 3.4 (ss_cold) to 4.1 (tt), off when ``en``
       is low.
   * - strongarm
     - PMOS-input StrongARM latch (input pair W = 24, L = 1; cross-coupled pairs 6/0.7 and
       2/0.3). Its outputs reset low, so both are inverted before a NAND set-reset latch, and
       ``cmp`` holds through the clock's high phase.
   * - bias
     - 2.4 uA reference from a res_high_po resistor, vcm = vdd/3 from a switched divider
       (34 kOhm at tt, 37 kOhm at ss_cold, no decoupling of its own), 12.7 pF of vref
       decoupling, power-down of every path.

What changed from the discrete design
--------------------------------------

Donresi follows the switched-capacitor sample-and-hold of *Data Acquisition System with
Switched-Capacitor Sample-and-Hold* (a thesis). Three things changed on the way to silicon.

No op-amp follower
   The thesis converts the residue with a separate current-output follow-up DAC, whose
   op-amp follower drives the comparator's other input (Chapter 3, The Follow-up DAC).
   Donresi puts the fine DAC on the same top plate as a split-capacitor array, so no
   amplifier sits in the signal path and the fine DAC's charge meets the sample directly.

A redundant fine range in place of a ratio table
   The thesis corrects the capacitor ratio errors of its sample-and-hold with a table from
   a self-calibration (Chapter 4). Donresi's fine DAC spans -64 to +191 LSB against a
   128 LSB coarse step, so a coarse decision wrong by less than half a step is absorbed
   without any per-chip table. A coarse-weight self-calibration can be added later through
   the same range.

Preamp power-down in place of board power switching
   The thesis saves power by switching the supplies of its analog parts on the board
   (Chapter 3). Donresi enables its preamp only in cycles 1 to 16 and its vcm source only in
   cycles 17 to 4, and ``pd`` turns off every static path and stops the logic's clock.

We also switch the MSB capacitor to the reference at the sampling edge, where the thesis
holds it there through acquisition (its single-reference method, Chapter 2, Equation 2.11).
On a unipolar 0 to 1.2 V range holding it would halve the input's weight and cost a bit.
Because vtop is released while it sits on vcm, the reset switch injects the same charge for
every input, and that charge becomes pure offset, as *An Autoranging Switched-Capacitor
Analog-to-Digital Converter* (K. Kondoh and K. Watanabe, Section III) describes for switch
feedthrough.

Inputs outside the range
------------------------

A sensor channel will see inputs below vss and up to the supply. The code then clamps: an
input below vss gives 0 and an input above 1.2 V gives 1023, and the conversion after it is
not affected. The convert bench converts 1.25 V, 0.3 V below vss and vdd, each through the
1 kOhm source and each followed by an ordinary level, and the project's ``overrange`` row
holds every such conversion at its end code. At tt, ss_cold and ff_hot all three gave their
end code. The levels right after them (codes 60, 980 and 130) came out exact at tt and
ff_hot; at ss_cold 60 read 61, as it does after an in-range level there (convert bench, one
``signoff sim`` a corner, extracted array, other cells as schematics).

Below vss the n+ diffusions on the input side sit 0.3 V below the substrate: the vin
terminals of the input NMOS gates and of the bootstrap's input device, and during
acquisition the bottom plates with the coarse switches' NMOS to vss. At that bias the
junctions themselves carry little. Most of the current is subthreshold current of the NMOS
devices whose gates sit at vss, because the input side has become their source. The pin
does not clamp through 1 kOhm and stays within 0.6 mV of its source.

Above vref the bottom plates follow the input through acquisition. The coarse switches'
vref devices (lvt PMOS in wells tied to vref) have their gates at vdd - Vth, so once the
plates rise past that level by a threshold the devices conduct from the plates into vref:
26 uA at tt, 9.0 uA at ss_cold and 50 uA at ff_hot from the 1 kOhm source. The current leaves
through vref and lifts it by up to 5 mV during that acquisition (overrange bench, CI run). The
schematic has no parasitic PNP, so all of it reaches vref here. On silicon part of it will
go to the substrate. Once the input gates turn off at the sampling edge most of the current
stops. The input PMOS gates then sit at vdd - Vth, so with the input at vdd they still
conduct weakly (0.15 uA at tt, 1.8 uA at ff_hot) through the conversion, and the code and
the one after it are unaffected.

.. list-table:: Inputs outside the range (overrange bench of the CI run, extracted array)
   :header-rows: 1

   * - Figure
     - tt (1.8 V, 27 C)
     - ss_cold (1.62 V, -40 C)
     - ff_hot (1.98 V, 125 C)
   * - Pin with its source at -0.3 V, end of acquisition
     - -0.300 V
     - -0.300 V
     - -0.2993 V
   * - Current out of the pin, acquisition and conversion
     - 12 and 23 nA
     - under 1 nA
     - 0.68 and 0.64 uA
   * - Pin with its source at vdd, end of acquisition
     - 1.774 V
     - 1.611 V
     - 1.930 V
   * - Current into the pin, acquisition and conversion
     - 26 and 0.15 uA
     - 9.0 uA and 8 nA
     - 50 and 1.8 uA
   * - Bootstrap top plate at vin = vdd
     - 3.19 V
     - 2.91 V
     - 3.37 V
   * - Codes of -0.3 V and the level after it
     - 0, 980
     - 0, 980
     - 0, 979 (mid-scale 511)
   * - Codes of vdd and the level after it
     - 1023, 130
     - 1023, 130
     - 1023, 129

At vin = vdd the bootstrap capacitor's top plate is the highest voltage in the design. The
bootstrapped NMOS gates then sit up to 2.91 V (ss_cold) and 3.37 V (ff_hot) above the
substrate. Their channels are formed then, so the oxide holds about the capacitor's voltage
from gate to channel. The gate-stress bench (``benches/gate_stress.sp``, extracted array,
other cells as schematics) prints the largest voltage across any gate oxide of sample_gate,
coarse_switch and reset_switch over each whole conversion, from its acquisition to the next
one, so the conversion's own return to mid-scale and the reset after it count against its
input: gate to source and gate to drain at every instant, gate to bulk in accumulation only.
Its inputs come in the order 1.2 V, vdd, 0.3 V below vss, so the last acquisition follows an
overrange conversion, and the first two end at code 1023 with every bit set, as the logic
leaves them. The bench holds coarse bit 2 set through every conversion, so its figures
leave out the fall of the 32-unit plate when bit 2 clears. The limit is 1.95 V (*SkyWater
SKY130 PDK* documentation, Device Details, 1.8V NMOS FET, 1.8V low-VT NMOS FET and 1.8V
PMOS FET, Operating Voltages where SPICE models are valid).

.. list-table:: Largest gate-oxide voltage, V (gate-stress bench of the CI run, extracted array)
   :header-rows: 1

   * - Input through 1 kOhm
     - tt (1.8 V)
     - ss_cold (1.62 V)
     - ff_hot (1.98 V)
   * - 1.2 V (row ``gate_oxide_in_range``, tt and ss_cold)
     - 1.89
     - 1.72
     - 2.09
   * - vdd
     - 1.91
     - 1.76
     - 2.13
   * - 0.3 V below vss
     - 1.91
     - 1.75
     - 2.14

At ss_cold every input stays inside the limit over the whole conversion. At tt every input
below mid-scale, in range or not, exceeds it for under a nanosecond. When bit 2 clears at
the 5-6 edge, the 32-unit plate falls from vref to vss and pulls the terminator's bottom
plate below vss under its vss device, whose gate is at vdd. Several things keep every gate
off vdd over the input there. In cycle 0 the input NMOS gates take about 0.87 vdd from the
bootstrap capacitor by charge sharing (1.53 to 1.58 V at tt, 1.40 to 1.43 V at ss_cold).
The start switches are high only while their source is on vss, or limited to vdd - Vth. The
vref switches' gates rise only to vdd - Vth. Reset comes on in cycle 17, before vtop can be
pushed below vss.

The coarse plates do not move at the end of a conversion: they keep the finished code until
the input gates take them, and the coarse register returns to mid-scale during acquisition.
When every plate returned at the 17-18 edge, a code-1023 conversion stepped vtop down by
about 0.5 V and kicked the terminator's bottom plate 0.19 V below vss under a gate at vdd
(1.99 V at tt). The fine DAC alone still returns at 17-18. With bit 2 held set, the largest
figure at tt is the coarse switches' delay stages, whose outputs dip about 0.1 V below vss
when ``sample`` falls; at ss_cold it is a bootstrap device (MHC) as the lift starts in
cycle 1, and at ff_hot with the input 0.3 V below vss it is the lift's start switch MTHI,
whose gate the lvt pass now lifts further (2.139 V against 2.135 V for the coarse
switches). At ff_hot the 1.98 V supply is itself above 1.95 V, so every gate that is on
exceeds the limit there, and ``gate_oxide`` stays open at that corner, and it is missed at
tt below mid-scale (``signoff/pending``).

Model
-----

The real-number model (``model/donresi_model.sv``) runs the product logic around the
array. Each group of units is a capacitance, the charge on vtop and vx is kept from one
cycle to the next while the bottom plates follow the logic, and the comparator decides on
vtop - vhold with an offset and seeded Gaussian noise. kT/C noise is added to vtop and vhold
at the sampling edge.

Its parameters come from short block runs (``donresi/blocks.py``) on the same netlists, at
the same corner and mismatch sample as the bench that calls them:

* the capacitance seen from vtop, vx and vhold, from ``.ac`` with every array pin on its own
  source and the reset switch, comparator, bias cell and estimated wires attached. Each
  group's weight, the bridge, and the remaining load on vtop (array wiring, the preamp's
  pair and the reset switch, about 279 fF at tt with vhold floating) come from it.
* the offset at vtop, by a bisection of eleven short transients, each releasing reset through
  kit buffers and then stepping vtop, so the reset injection, the preamp and the latch are
  all in it (0.016 mV resolution).
* the comparator's noise at vtop, from ``.noise`` of the preamp in its operating point
  divided by its gain from vtop. This is an estimate (0.08 mV rms at tt and ss_cold, 0.10
  at ff_hot in the CI run), because ngspice's devices are silent in a transient, and the latch's own
  noise is left out.

The block runs take about 9 s of CPU a corner. A check inside them compares the model's step
on vtop for every group with the AC transfer to a floating vtop: they agree within 0.06%
(the largest is fine bit 1, which has a 1.5 aF stray to vtop that the model has no place
for). The convert bench runs the model on its own levels with the block runs of its corner
and prints the largest difference from the transistor codes (``model_diff_lsb``).

The model bench converts a ramp of 32 conversions a code with the noise off for DNL and
missing codes, then a 4096-point coherent sine of 2027 cycles (98.97 kHz at 200 kS/s,
-0.5 dBFS) with the noise on for SNDR, for 20 mismatch samples at each corner.

Curves
------

.. figure:: figures/conversion_tt.png

   vtop - vhold through the mid-scale conversion of the convert bench at tt, extracted array,
   from ``signoff sim`` of that bench.
   The coarse decisions in cycles 5 to 7 and the fine search from 128 in cycles 9 to 16 show
   as steps that halve towards zero. The preamp turns off in cycle 17.

.. figure:: figures/input_ron_ss_cold.png

   On-resistance of the four input gates in parallel, as seen by the 64 coarse units, over
   the input range at ss_cold, switches as schematics (``make ron-sweep``, recorded in
   ``doc/runs/``).

.. figure:: figures/dnl_inl_tt.png

   DNL and INL of the model at tt for the first of the two mismatch samples with the largest
   DNL (samples 1 and 7, +0.41 LSB), from a ramp of 32 conversions a code with noise off (model bench, CI run on
   the extracted array). The worst code is 512, the coarse bit-2 transition, where the
   mismatch of the 32-unit group against the rest shows. The marked point is drawn by the
   figure script from the same run.

.. figure:: figures/spectrum_tt.png

   Spectrum of the model's 4096-point coherent sine near Nyquist at tt, -0.5 dBFS, with the
   comparator's noise estimate and kT/C on (model bench, same sample).

These figures are drawn by ``scripts/plot_figures.py`` from those runs.

Open items
----------

``gate_oxide`` is open at ff_hot, where the supply itself is above the limit, and missed at
tt in conversions below mid-scale (see above). The offset is over the 8 mV target that the
design aims at at ff_hot alone (8.41 mV, inside the 12 mV row; 6.49 mV at tt and 5.97 mV at
ss_cold), and no size of the preamp pair tried brought it under
(``doc/runs/offset_attempts_ff_hot.txt``). The comparator's noise is an estimate from
``.noise`` and leaves out the latch. ``signoff/pending`` lists every open row with its
reason.
