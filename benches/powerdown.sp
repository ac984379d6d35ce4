Donresi power-down current after one conversion

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/donresi_core.spice
.include $ROOT/spice/donresi.spice

.model donresi_logic d_cosim simulation="$ROOT/build/logic/donresi_cosim.so"
.model donresi_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model donresi_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* sources through their impedances
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100
vin_source vin_source 0 0.600586
rin vin_source vin 1k
vclk_source clk_source 0 pulse(0 {vdd} 20n 2n 2n 123n 250n)
rclk clk_source clk 500
vrst_source rst_source 0 pwl(0 0 140n 0 142n {vdd})
rrst rst_source rst_n 1k
vpd_source pd_source 0 pwl(0 0 5.9u 0 5.902u {vdd})
rpd pd_source pd 1k

xdut vin vref clk rst_n pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd 0 donresi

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
save v(valid) i(vdd) i(vref_source)

* pd rises in cycle 18 after valid, and the clock keeps running.
* The current is taken from the transient because a failed operating point
* becomes a transient one and leaves the latches metastable.
tran 10n 8u
meas tran supply_current avg i(vdd) from=7u to=8u
meas tran reference_current avg i(vref_source) from=7u to=8u

* A run without a finished conversion has no valid edge, and is voided.
meas tran conversion_end when v(valid)=0.8 fall=1
let settle_us = (7u - conversion_end) * 1e6
let current_ua = -(supply_current + reference_current) * 1e6
echo "settle_us = $&settle_us"
echo "current_ua = $&current_ua"
.endc
.end
