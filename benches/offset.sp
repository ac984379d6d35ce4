Donresi offset, four conversions a quarter LSB apart around the centre of code 512

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/donresi_core.spice
.include $ROOT/spice/donresi_logic_cosim.spice
.include $ROOT/spice/donresi.spice

.model donresi_cosim d_cosim simulation="$ROOT/build/logic/donresi_cosim.so"
.model donresi_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model donresi_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* sources through their impedances
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100
* Each level is held from 3 us after the previous conversion's acquisition, well away from
* every sampling edge.
vin_source vin_source 0 pwl(0 0.600146484 4.27u 0.600146484 4.272u 0.600439453 9.27u 0.600439453
+ 9.272u 0.600732422 14.27u 0.600732422 14.272u 0.601025391)
rin vin_source vin 1k
vclk_source clk_source 0 pulse(0 {vdd} 20n 2n 2n 123n 250n)
rclk clk_source clk 500
vrst_source rst_source 0 pwl(0 0 140n 0 142n {vdd})
rrst rst_source rst_n 1k
vpd_source pd_source 0 0
rpd pd_source pd 1k

xdut vin vref clk rst_n pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vdd 0 donresi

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
set wr_singlescale
set wr_vecnames
save v(vin_source) v(valid) v(xdut.sample) v(xdut.xcore.vtop) v(xdut.xcore.vhold) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* The first acquisition starts at 1.27 us and each conversion takes 5 us, so the last
* valid (cycle 17) ends at 20.77 us.
tran 10n 20.8u
wrdata offset.txt v(vin_source) v(valid) v(xdut.sample) v(xdut.xcore.vtop) v(xdut.xcore.vhold) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
.endc
.end
