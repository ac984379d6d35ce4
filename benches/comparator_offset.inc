* Shared body of the comparator offset decks. The deck defines comparator_under_test
* with the mismatch it wants, and the bias cell here is always nominal.

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 100

.subckt bias_nominal vref vcm ibias vcm_en pd vdd vss
.param mismatch_factor=0
xbias vref vcm ibias vcm_en pd vdd vss bias
.ends
xbias vref vcm ibias vcm_en pd vdd 0 bias_nominal

* logic-side drivers
vhigh high 0 {vdd}
vlow low 0 0
xbuf_vcm_en low 0 0 vdd vdd vcm_en sky130_fd_sc_hd__buf_2
xbuf_pd low 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_compare high 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
xbuf_en high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Clock, 4 MHz through 500 Ohm with 2 ns edges, then a kit buffer. It starts high, so the
* operating point has the latch in reset, and falls once at 125 ns for one decision.
vclock clock_source 0 pulse({vdd} 0 125n 2n 2n 123n 250n)
rclock clock_source clock_pad 500
xbuf_clk clock_pad 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* top plate at vdd/3 plus the trial step, hold at vdd/3, each through 1 kOhm
vtop_source top_middle 0 {vdd/3}
vtrial top_source top_middle 0
rtop top_source inp 1k
vhold_source hold_source 0 {vdd/3}
rhold hold_source inn 1k

* array and its estimated wires as the load: vtop on inp, vhold on inn, every bottom plate
* and vx on vss
xarray inp 0 inn 0 0 0 0 0 0 0 0 0 0 0 0 0 cap_array
cwire_vtop inp 0 15f
cwire_vhold inn 0 10f

xcomparator inp inn clk compare en ibias cmp vdd 0 comparator_under_test
xbuf_cmp cmp 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_2

.save v(cmp) v(vdd)

.control
set num_threads=1

* Binary search for the step at which the decision turns, one fresh transient a trial
* over -+16 mV. The 0.2 ns step limit matters because coarser steps let the latch
* regenerate the wrong way near balance at ff_hot.
set low = -16e-3
set high = 16e-3
set trials = 0
while $trials < 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vtrial dc = $middle
  tran 0.2n 245n 0 0.2n
  let vhalf = v(vdd)[0] / 2
  meas tran decided find v(cmp) at=240n
  if decided > vhalf
    set high = $middle
  else
    set low = $middle
  end
  let count = $trials + 1
  set trials = "$&count"
  destroy all
end

* the two ends must have stayed apart from the range ends, or the threshold is outside it
let low_mv = 1e3 * $low
let high_mv = 1e3 * $high
let offset = (low_mv + high_mv) / 2
echo "low_mv = $&low_mv"
echo "high_mv = $&high_mv"
if abs(offset) < 15.9
  echo "offset_mv = $&offset"
end
.endc
.end
