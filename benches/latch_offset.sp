Comparator offset at vtop, mismatch in the latch alone

* preamp and latch as in the comparator, preamp nominal
.subckt preamp_nominal inp inn outp outn ibias en vdd vss
.param mismatch_factor=0
xpreamp inp inn outp outn ibias en vdd vss preamp
.ends

.subckt comparator_under_test inp inn clk compare en ibias cmp vdd vss
xpreamp inp inn outp outn ibias en vdd vss preamp_nominal
cwire_outp outp vss 5f
cwire_outn outn vss 5f
xlatch outp outn clk compare cmp vdd vss strongarm
.ends

.include $ROOT/benches/comparator_offset.inc
