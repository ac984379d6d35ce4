Reset injection step on vtop against vhold, mismatch in the reset switch and the array

.include $ROOT/spice/comparator.spice

* comparator and bias nominal, so that only the switch and the array vary
.subckt comparator_nominal inp inn clk compare en ibias cmp vdd vss
.param mismatch_factor=0
xcomparator inp inn clk compare en ibias cmp vdd vss comparator
.ends
.subckt bias_nominal vref vcm ibias vcm_en pd vdd vss
.param mismatch_factor=0
xbias vref vcm ibias vcm_en pd vdd vss bias
.ends

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 100

* Logic-side controls with the bridges' 100 ps edges, each through a kit buffer.
* reset and vcm_en fall together on the sampling edge, as the logic drives them.
vlow low 0 0
vhigh high 0 {vdd}
vreset_source reset_source 0 pwl(0 {vdd} 1.0005u {vdd} 1.0006u 0)
xbuf_reset reset_source 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_vcm_en reset_source 0 0 vdd vdd vcm_en sky130_fd_sc_hd__buf_2
xbuf_pd low 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_en high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_compare low 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2

* clock, 4 MHz through 500 Ohm, rising on the sampling edge at 1 us
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclock clock_source clock_pad 500
xbuf_clk clock_pad 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Array with every bottom plate on vss: at the sampling edge each bottom sits on a
* driven node, so the step depends only on the plate capacitances.
xarray vtop vx vhold 0 0 0 0 0 0 0 0 0 0 0 0 vss_array cap_array
vss_array vss_array 0 0
* the vx device takes reset here, because sample falls on the same edge
xreset vtop vhold vx vcm reset reset vdd 0 reset_switch
xcomparator vtop vhold clk compare en ibias cmp vdd 0 comparator_nominal
xbias vref vcm ibias vcm_en pd vdd 0 bias_nominal

* wires between the array and its neighbours, estimated as in the core; vx's own wiring
* comes from the array's extraction
cwire_vtop vtop 0 15f
cwire_vhold vhold 0 10f

.save v(vtop) v(vhold) v(reset) v(vdd)

.control
set num_threads=1
tran 0.1n 1.07u
let vhalf = v(vdd)[0] / 2
meas tran released when v(reset)=$&vhalf fall=1
let before = released - 5n
let after = released + 60n
meas tran top_before find v(vtop) at=$&before
meas tran hold_before find v(vhold) at=$&before
meas tran top_after find v(vtop) at=$&after
meas tran hold_after find v(vhold) at=$&after
let top_step = 1e3 * (top_after - top_before)
let hold_step = 1e3 * (hold_after - hold_before)
let step = top_step - hold_step
echo "top_step_mv = $&top_step"
echo "hold_step_mv = $&hold_step"
echo "injection_mv = $&step"
.endc
.end
