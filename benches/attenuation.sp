Attenuation from the coarse bottom plates to vtop, and the preamp gain

.include $ROOT/spice/comparator.spice

* supplies and reference
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 100
xbias vref vcm ibias vcm_en pd vdd 0 bias

* logic-side drivers, latch held in reset
vhigh high 0 {vdd}
vlow low 0 0
xbuf_vcm_en low 0 0 vdd vdd vcm_en sky130_fd_sc_hd__buf_2
xbuf_pd low 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_compare high 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
xbuf_en high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_clk high 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* The plates float on 1 GOhm at vdd/3, so they hold their charge over the step.
vmiddle middle 0 {vdd/3}
rtop middle vtop 1g
rhold middle vhold 1g

* 10 mV on the 64 coarse bottom plates stands for a 10 mV input step
vstep coarse 0 pwl(0 0 200n 0 201n 10m)
xarray vtop 0 vhold coarse coarse coarse coarse 0 0 0 0 0 0 0 0 0 cap_array
cwire_vtop vtop 0 15f
cwire_vhold vhold 0 10f

xcomparator vtop vhold clk compare en ibias cmp vdd 0 comparator

.save v(vtop) v(xcomparator.outp) v(xcomparator.outn)

.control
set num_threads=1
tran 0.5n 320n
meas tran top_before find v(vtop) at=199n
meas tran top_after find v(vtop) at=319n
meas tran outp_before find v(xcomparator.outp) at=199n
meas tran outn_before find v(xcomparator.outn) at=199n
meas tran outp_after find v(xcomparator.outp) at=319n
meas tran outn_after find v(xcomparator.outn) at=319n
let out_before = outp_before - outn_before
let out_after = outp_after - outn_after
meas tran output_common_mode find v(xcomparator.outp) at=199n
let attenuation = (top_after - top_before) / 10m
let gain = (out_after - out_before) / (top_after - top_before)
echo "attenuation = $&attenuation"
echo "preamp_gain = $&gain"
.endc
.end
