Comparator delay at 1.2 mV overdrive, and at 0.34 mV

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 100

* bias cell for the preamp current; vcm is not used here
xbias vref vcm ibias vcm_en pd vdd 0 bias

* logic-side drivers
vhigh high 0 {vdd}
vlow low 0 0
xbuf_vcm_en low 0 0 vdd vdd vcm_en sky130_fd_sc_hd__buf_2
xbuf_pd low 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_compare high 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
xbuf_en high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* clock, 4 MHz through 500 Ohm with 2 ns edges, then a kit buffer
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclock clock_source clock_pad 500
xbuf_clk clock_pad 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* top plate and hold driven from the bench at the vcm level, vdd/3, each through 1 kOhm,
* the test step on the top plate only. The second half repeats the sequence at 0.34 mV,
* which is what a code-centre input leaves at the comparator for its last decision.
vtop_source top_source 0 pwl(0 {vdd/3-0.45} 255n {vdd/3-0.45} 256n {vdd/3+1.2m} 505n {vdd/3+1.2m}
+ 506n {vdd/3+0.5} 755n {vdd/3+0.5} 756n {vdd/3-1.2m} 1005n {vdd/3-1.2m}
+ 1006n {vdd/3-0.45} 1255n {vdd/3-0.45} 1256n {vdd/3+0.34m} 1505n {vdd/3+0.34m}
+ 1506n {vdd/3+0.5} 1755n {vdd/3+0.5} 1756n {vdd/3-0.34m})
rtop top_source inp 1k
vhold_source hold_source 0 {vdd/3}
rhold hold_source inn 1k

* array as the load: vtop on inp, vhold on inn, every bottom plate and vx on vss
xarray inp 0 inn 0 0 0 0 0 0 0 0 0 0 0 0 0 cap_array

xcomparator inp inn clk compare en ibias cmp vdd 0 comparator
.include $ROOT/spice/comparator.spice

* cmp enters the logic through a kit buffer
xbuf_cmp cmp 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_2

.save v(clk) v(cmp) v(vdd) v(inp) v(inn)

.control
set num_threads=1
tran 50p 2020n
let vhalf = v(vdd)[0] / 2

* delays from the clk falling edge at the comparator pin to cmp at 50%
meas tran delay_pos trig v(clk) val=$&vhalf fall=2 targ v(cmp) val=$&vhalf rise=1 td=370n
meas tran delay_neg trig v(clk) val=$&vhalf fall=4 targ v(cmp) val=$&vhalf fall=1 td=870n

* decisions as the logic sees them: cmp over the 10 ns after each clk rise, and 100 ns later
meas tran rise_large_neg when v(clk)=$&vhalf rise=1 td=200n
meas tran rise_pos when v(clk)=$&vhalf rise=1 td=450n
meas tran rise_large_pos when v(clk)=$&vhalf rise=1 td=700n
meas tran rise_neg when v(clk)=$&vhalf rise=1 td=950n
let end_large_neg = rise_large_neg + 10n
let end_pos = rise_pos + 10n
let end_large_pos = rise_large_pos + 10n
let end_neg = rise_neg + 10n
let late_pos = rise_pos + 100n
meas tran large_neg_max max v(cmp) from=$&rise_large_neg to=$&end_large_neg
meas tran pos_min min v(cmp) from=$&rise_pos to=$&end_pos
meas tran pos_late find v(cmp) at=$&late_pos
meas tran large_pos_min min v(cmp) from=$&rise_large_pos to=$&end_large_pos
meas tran neg_max max v(cmp) from=$&rise_neg to=$&end_neg

echo "cmp_large_neg_max_v = $&large_neg_max"
echo "cmp_pos_min_v = $&pos_min"
echo "cmp_pos_late_v = $&pos_late"
echo "cmp_large_pos_min_v = $&large_pos_min"
echo "cmp_neg_max_v = $&neg_max"

* delay_ns only when every decision has the right sign
let sign_ok = 0
if large_neg_max lt vhalf
  if pos_min gt vhalf
    if pos_late gt vhalf
      if large_pos_min gt vhalf
        if neg_max lt vhalf
          let sign_ok = 1
        end
      end
    end
  end
end
echo "sign_ok = $&sign_ok"
if sign_ok
  let pos_ns = 1e9 * delay_pos
  let neg_ns = 1e9 * delay_neg
  let worst = 1e9 * max(delay_pos, delay_neg)
  echo "delay_pos_ns = $&pos_ns"
  echo "delay_neg_ns = $&neg_ns"
  echo "delay_ns = $&worst"
end

* the same at 0.34 mV
meas tran small_delay_pos trig v(clk) val=$&vhalf fall=6 targ v(cmp) val=$&vhalf rise=1 td=1370n
meas tran small_delay_neg trig v(clk) val=$&vhalf fall=8 targ v(cmp) val=$&vhalf fall=1 td=1870n
meas tran small_rise_large_neg when v(clk)=$&vhalf rise=1 td=1200n
meas tran small_rise_pos when v(clk)=$&vhalf rise=1 td=1450n
meas tran small_rise_large_pos when v(clk)=$&vhalf rise=1 td=1700n
meas tran small_rise_neg when v(clk)=$&vhalf rise=1 td=1950n
let small_end_large_neg = small_rise_large_neg + 10n
let small_end_pos = small_rise_pos + 10n
let small_end_large_pos = small_rise_large_pos + 10n
let small_end_neg = small_rise_neg + 10n
let small_late_pos = small_rise_pos + 100n
meas tran small_large_neg_max max v(cmp) from=$&small_rise_large_neg to=$&small_end_large_neg
meas tran small_pos_min min v(cmp) from=$&small_rise_pos to=$&small_end_pos
meas tran small_pos_late find v(cmp) at=$&small_late_pos
meas tran small_large_pos_min min v(cmp) from=$&small_rise_large_pos to=$&small_end_large_pos
meas tran small_neg_max max v(cmp) from=$&small_rise_neg to=$&small_end_neg
let small_sign_ok = 0
if small_large_neg_max lt vhalf
  if small_pos_min gt vhalf
    if small_pos_late gt vhalf
      if small_large_pos_min gt vhalf
        if small_neg_max lt vhalf
          let small_sign_ok = 1
        end
      end
    end
  end
end
echo "small_sign_ok = $&small_sign_ok"
if small_sign_ok
  let small_worst = 1e9 * max(small_delay_pos, small_delay_neg)
  echo "delay_0p34mv_ns = $&small_worst"
end
.endc
.end
