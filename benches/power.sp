Donresi power, continuous conversion at 200 kS/s

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/donresi_core.spice
.include $ROOT/spice/donresi.spice

.model donresi_logic d_cosim simulation="$ROOT/build/logic/donresi_cosim.so"
.model donresi_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model donresi_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* The logic runs in d_cosim and draws no supply current, so power_uw covers the
* analog blocks and the kit cells at the logic boundary.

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
vpd_source pd_source 0 0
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
save v(vdd) v(vref_source) i(vdd) i(vref_source)

* Conversion n starts at 1.27 us + n * 5 us, and the first one is left out.
tran 10n 16.3u
meas tran supply avg v(vdd) from=6.27u to=16.27u
meas tran reference avg v(vref_source) from=6.27u to=16.27u
meas tran supply_current avg i(vdd) from=6.27u to=16.27u
meas tran reference_current avg i(vref_source) from=6.27u to=16.27u
let vdd_uw = -supply * supply_current * 1e6
let vref_uw = -reference * reference_current * 1e6
let power_uw = vdd_uw + vref_uw
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "power_uw = $&power_uw"
.endc
.end
