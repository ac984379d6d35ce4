Comparator delay at 1.2 mV overdrive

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
* the test step on the top plate only
vtop_source top_source 0 pwl(0 {vdd/3-0.45} 255n {vdd/3-0.45} 256n {vdd/3+1.2m} 505n {vdd/3+1.2m}
+ 506n {vdd/3+0.5} 755n {vdd/3+0.5} 756n {vdd/3-1.2m})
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
tran 50p 1020n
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
.endc
.end
