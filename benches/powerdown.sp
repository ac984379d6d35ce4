Donresi power-down current after one conversion

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/donresi_core.spice
.include $ROOT/spice/donresi.spice
.include $ROOT/build/logic/donresi_logic.spice

* sources through their impedances
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100
vin_source vin_source 0 0.600586
rin vin_source vin 1k
* The clock is the bench's 2 ns trapezoid written out point by point, so that
* ngspice steps at most 0.25 ns from each edge to 6 ns after it. With the
* pulse source's 10 ns steps the flip-flops of the logic took the wrong edge.
vclk_source clk_source 0 pwl(
+ 0n 0 0.25n {0.125*vdd} 0.5n {0.25*vdd} 0.75n {0.375*vdd} 1n {0.5*vdd} 1.25n {0.625*vdd} 1.5n {0.75*vdd} 1.75n {0.875*vdd} 2n {vdd} 2.25n {vdd} 2.5n {vdd} 2.75n {vdd}
+ 3n {vdd} 3.25n {vdd} 3.5n {vdd} 3.75n {vdd} 4n {vdd} 4.25n {vdd} 4.5n {vdd} 4.75n {vdd} 5n {vdd} 5.25n {vdd} 5.5n {vdd} 5.75n {vdd} 6n {vdd}
+ 125n {vdd} 125.25n {0.875*vdd} 125.5n {0.75*vdd} 125.75n {0.625*vdd} 126n {0.5*vdd} 126.25n {0.375*vdd} 126.5n {0.25*vdd} 126.75n {0.125*vdd} 127n 0 127.25n 0 127.5n 0 127.75n 0
+ 128n 0 128.25n 0 128.5n 0 128.75n 0 129n 0 129.25n 0 129.5n 0 129.75n 0 130n 0 130.25n 0 130.5n 0 130.75n 0 131n 0
+ 250n 0) r=0 td=20n
rclk clk_source clk 500
vrst_source rst_source 0 pwl(0 0 140n 0 142n {vdd})
rrst rst_source rst_n 1k
vpd_source pd_source 0 pwl(0 0 5.9u 0 5.902u {vdd})
rpd pd_source pd 1k

xdut vin vref clk rst_n pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vdd_logic 0 donresi

* pin loads
cload_data9 data9 0 10f
cload_data8 data8 0 10f
cload_data7 data7 0 10f
cload_data6 data6 0 10f
cload_data5 data5 0 10f
cload_data4 data4 0 10f
cload_data3 data3 0 10f
cload_data2 data2 0 10f
cload_data1 data1 0 10f
cload_data0 data0 0 10f
cload_valid valid 0 10f

.control
set num_threads=1
save v(valid) i(vdd) i(vdd_logic) i(vref_source)

* pd rises in cycle 18 after valid, and the clock keeps running.
* The current is taken from the transient because a failed operating point
* becomes a transient one and leaves the latches metastable.
tran 10n 8u
meas tran supply_current avg i(vdd) from=7u to=8u
meas tran logic_current avg i(vdd_logic) from=7u to=8u
meas tran reference_current avg i(vref_source) from=7u to=8u

* A run without a finished conversion has no valid edge, and is voided.
meas tran conversion_end when v(valid)=0.8 fall=1
let settle_us = (7u - conversion_end) * 1e6
let logic_current_ua = -logic_current * 1e6
let current_ua = -(supply_current + logic_current + reference_current) * 1e6
echo "settle_us = $&settle_us"
echo "logic_current_ua = $&logic_current_ua"
echo "current_ua = $&current_ua"
.endc
.end
