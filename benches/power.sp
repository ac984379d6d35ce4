Donresi power, continuous conversion at 200 kS/s

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/donresi_core.spice
.include $ROOT/spice/donresi.spice
.include $ROOT/build/logic/donresi_logic.spice

* The logic is the synthesised netlist on kit cells, on its own supply source
* so that its share can be printed.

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
vpd_source pd_source 0 0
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
save v(vdd) v(vdd_logic) v(vref_source) i(vdd) i(vdd_logic) i(vref_source)
save v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* Conversion n starts at 1.27 us + n * 5 us, and the first one is left out.
tran 10n 16.3u
meas tran supply avg v(vdd) from=6.27u to=16.27u
meas tran logic_supply avg v(vdd_logic) from=6.27u to=16.27u
meas tran reference avg v(vref_source) from=6.27u to=16.27u
meas tran supply_current avg i(vdd) from=6.27u to=16.27u
meas tran logic_current avg i(vdd_logic) from=6.27u to=16.27u
meas tran reference_current avg i(vref_source) from=6.27u to=16.27u
meas tran reference_charge integ i(vref_source) from=6.27u to=16.27u
let vdd_uw = -supply * supply_current * 1e6
let logic_uw = -logic_supply * logic_current * 1e6
let vref_uw = -reference * reference_current * 1e6
let power_uw = vdd_uw + logic_uw + vref_uw

* charge from vref per conversion, two conversions in the window
let vref_charge_pc = -reference_charge / 2 * 1e12

* The logic must still convert: three strobes 5 us apart, and the last one's
* code near 512 for this input. A missing strobe fails its measure and voids
* the run.
meas tran strobe_1 when v(valid)=0.9 rise=1
meas tran strobe_3 when v(valid)=0.9 rise=3
let strobe_period_us = (strobe_3 - strobe_1) * 1e6 / 2
let code_time = strobe_3 + 50n
meas tran bit9 find v(data9) at=$&code_time
meas tran bit8 find v(data8) at=$&code_time
meas tran bit7 find v(data7) at=$&code_time
meas tran bit6 find v(data6) at=$&code_time
meas tran bit5 find v(data5) at=$&code_time
meas tran bit4 find v(data4) at=$&code_time
meas tran bit3 find v(data3) at=$&code_time
meas tran bit2 find v(data2) at=$&code_time
meas tran bit1 find v(data1) at=$&code_time
meas tran bit0 find v(data0) at=$&code_time
let code = 512 * (bit9 gt 0.9) + 256 * (bit8 gt 0.9) + 128 * (bit7 gt 0.9) + 64 * (bit6 gt 0.9)
let code = code + 32 * (bit5 gt 0.9) + 16 * (bit4 gt 0.9) + 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)

echo "strobe_period_us = $&strobe_period_us"
echo "code = $&code"
echo "vdd_uw = $&vdd_uw"
echo "logic_uw = $&logic_uw"
echo "vref_uw = $&vref_uw"
echo "vref_charge_pc = $&vref_charge_pc"

* A logic that runs off its 20 cycles gets no power figure, so the row fails.
if abs(strobe_period_us - 5) lt 0.01 and abs(code - 512) le 8
  echo "power_uw = $&power_uw"
else
  echo "error: the logic did not convert, no power_uw"
end
.endc
.end
