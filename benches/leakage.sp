Donresi top-plate leakage, search held still over cycles 5 to 16

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/donresi_core.spice

* sources through their impedances
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100
vin_source vin_source 0 dc 0
rin vin_source vin 1k
vclk_source clk_source 0 pulse(0 {vdd} 20n 2n 2n 123n 250n)
rclk clk_source clk_pad 500
xbuf_clk clk_pad 0 0 vdd vdd clk_cmp sky130_fd_sc_hd__clkbuf_2

* controls as the logic drives them one edge after each rising clock, acquisition in
* cycles 0-4 from 520 ns, then every bit held in its mid-scale state (coarse 100, fine
* at the DAC zero 64) with compare low, so no latch decides and no plate moves until
* fine bit 7 steps at the start of cycle 17 (4770 ns) as a 128 LSB reference step
vsample sample_src 0 pwl(0 0 522n 0 524n {vdd} 1772n {vdd} 1774n 0)
vboost boost_src 0 pwl(0 0 772n 0 774n {vdd} 1772n {vdd} 1774n 0)
vreset reset_src 0 pwl(0 0 522n 0 524n {vdd} 1772n {vdd} 1774n 0)
vvcm_en vcm_en_src 0 pwl(0 0 522n 0 524n {vdd} 1772n {vdd} 1774n 0)
vpreamp preamp_src 0 pwl(0 0 1522n 0 1524n {vdd} 5022n {vdd} 5024n 0)
vcb2 cb2_src 0 {vdd}
vfb7 fb7_src 0 pwl(0 0 4772n 0 4774n {vdd})
vfb6 fb6_src 0 {vdd}
vlow low 0 0
xbuf_sample sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_boost boost_src 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
xbuf_reset reset_src 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_vcm_en vcm_en_src 0 0 vdd vdd vcm_en sky130_fd_sc_hd__buf_2
xbuf_preamp preamp_src 0 0 vdd vdd preamp_en sky130_fd_sc_hd__buf_2
xbuf_compare low 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
xbuf_cb2 cb2_src 0 0 vdd vdd cb2 sky130_fd_sc_hd__buf_2
xbuf_cb1 low 0 0 vdd vdd cb1 sky130_fd_sc_hd__buf_2
xbuf_cb0 low 0 0 vdd vdd cb0 sky130_fd_sc_hd__buf_2
xbuf_fb7 fb7_src 0 0 vdd vdd fb7 sky130_fd_sc_hd__buf_2
xbuf_fb6 fb6_src 0 0 vdd vdd fb6 sky130_fd_sc_hd__buf_2
xbuf_fb5 low 0 0 vdd vdd fb5 sky130_fd_sc_hd__buf_2
xbuf_fb4 low 0 0 vdd vdd fb4 sky130_fd_sc_hd__buf_2
xbuf_fb3 low 0 0 vdd vdd fb3 sky130_fd_sc_hd__buf_2
xbuf_fb2 low 0 0 vdd vdd fb2 sky130_fd_sc_hd__buf_2
xbuf_fb1 low 0 0 vdd vdd fb1 sky130_fd_sc_hd__buf_2
xbuf_fb0 low 0 0 vdd vdd fb0 sky130_fd_sc_hd__buf_2
xbuf_pd low 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

xcore vin vref clk_cmp sample boost reset vcm_en preamp_en compare
+ cb2 cb1 cb0 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0 pd cmp vdd 0 donresi_core
xbuf_cmp cmp 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option reltol=1e-5 vntol=1e-8 abstol=1e-14
save v(xcore.vtop) v(xcore.vhold)

* vtop sits furthest from vcm at the two ends of the range, so both are run. The held
* residue (about 0.28 V) saturates the preamp, whose recovery moves vtop and vhold through
* its pair's gate charge in the first cycles; the drift over cycles 9 to 16, the fine
* search, is printed beside the whole one
alter vin_source dc = 0
tran 1n 4900n
let residue = v(xcore.vtop) - v(xcore.vhold)
meas tran start find residue at=1830n
meas tran finish find residue at=4760n
meas tran stepped find residue at=4890n
meas tran fine_start find residue at=2830n
let lsb_low = (stepped - finish)/128
let drift_low = (finish - start)/lsb_low
let fine_drift_low = (finish - fine_start)/lsb_low
let drift_low_uv = (finish - start)*1e6
let lsb_low_uv = lsb_low*1e6
echo "vtop_lsb_uv_at_0v = $&lsb_low_uv"
echo "drift_uv_at_0v = $&drift_low_uv"
echo "drift_lsb_at_0v = $&drift_low"
echo "fine_drift_lsb_at_0v = $&fine_drift_low"

alter vin_source dc = 1.2
tran 1n 4900n
let residue = v(xcore.vtop) - v(xcore.vhold)
meas tran start find residue at=1830n
meas tran finish find residue at=4760n
meas tran stepped find residue at=4890n
meas tran fine_start find residue at=2830n
let lsb_high = (stepped - finish)/128
let drift_high = (finish - start)/lsb_high
let fine_drift_high = (finish - fine_start)/lsb_high
let drift_high_uv = (finish - start)*1e6
let lsb_high_uv = lsb_high*1e6
echo "vtop_lsb_uv_at_1v2 = $&lsb_high_uv"
echo "drift_uv_at_1v2 = $&drift_high_uv"
echo "drift_lsb_at_1v2 = $&drift_high"
echo "fine_drift_lsb_at_1v2 = $&fine_drift_high"
.endc

.end
