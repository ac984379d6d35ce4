Comparator offset at vtop, mismatch in the preamp and the latch

.include $ROOT/spice/comparator.spice

.subckt comparator_under_test inp inn clk compare en ibias cmp vdd vss
xcomparator inp inn clk compare en ibias cmp vdd vss comparator
.ends

.include $ROOT/benches/comparator_offset.inc
