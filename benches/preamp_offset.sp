Comparator offset at vtop, mismatch in the preamp alone

* preamp and latch as in the comparator, latch nominal
.subckt strongarm_nominal inp inn clk compare cmp vdd vss
.param mismatch_factor=0
xlatch inp inn clk compare cmp vdd vss strongarm
.ends

.subckt comparator_under_test inp inn clk compare en ibias cmp vdd vss
xpreamp inp inn outp outn ibias en vdd vss preamp
cwire_outp outp vss 5f
cwire_outn outn vss 5f
xlatch outp outn clk compare cmp vdd vss strongarm_nominal
.ends

.include $ROOT/benches/comparator_offset.inc
