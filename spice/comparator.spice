* Comparator: preamp into StrongARM latch

.subckt comparator inp inn clk compare en ibias cmp vdd vss
xpreamp inp inn outp outn ibias en vdd vss preamp

* estimated wire loads on the preamp outputs
cwire_outp outp vss 5f
cwire_outn outn vss 5f

xlatch outp outn clk compare cmp vdd vss strongarm
.ends
