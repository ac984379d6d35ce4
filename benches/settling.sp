* Donresi input settling, 0 to 1.2 V step through 1 kOhm

* sampling edge at 1750 ns, vin leaves at 1765 ns
.param ta=500n tsmp=1750n vstep=1.2

* sources with their real impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefsrc vref_src 0 {vref}
Rref vref_src vref 100
Vinsrc vin_src 0 PWL(0 0 {ta} 0 {ta+2n} {vstep} {tsmp+15n} {vstep} {tsmp+17n} 0)
Rin vin_src vin 1k

* controls, cycles 0-4 acquire
Vsample sample_src 0 PULSE(0 {vdd} {ta} 2n 2n 1248n 10u)
Vboost boost_src 0 PULSE(0 {vdd} {ta+250n} 2n 2n 998n 10u)
Vreset reset_src 0 PULSE(0 {vdd} {ta} 2n 2n 1248n 10u)
Vvcmen vcm_en_src 0 PULSE(0 {vdd} {ta} 2n 2n 10u 20u)
Vpd pd_src 0 0
Xbsample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
Xbboost boost_src vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
Xbreset reset_src vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xbvcmen vcm_en_src vss vss vdd vdd vcm_en sky130_fd_sc_hd__buf_2
Xbpd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* sampling path
* The coarse switches are not in this bench yet, so the plates float after the
* sampling edge. The fine bottoms sit at the DAC zero (bf6 on vref), and ibias
* is left open because no preamp is loaded here.
Xgate vin bc3 bc2 bc1 bc0 sample boost vdd vss sample_gate
Xreset vtop vhold vx vcm reset vdd vss reset_switch
Xbias vref vcm ibias vcm_en pd vdd vss bias
Xarray vtop vx vhold bc3 bc2 bc1 bc0 vss vref vss vss vss vss vss vss vss cap_array

* estimated wire loads, vtop with the preamp input
Cwtop vtop vss 110f
Cwhold vhold vss 20f
Cw3 bc3 vss 20f
Cw2 bc2 vss 10f
Cw1 bc1 vss 5f
Cw0 bc0 vss 5f

* plates left at vss by the last conversion
.ic v(bc3)=0 v(bc2)=0 v(bc1)=0 v(bc0)=0

.control
set num_threads=1

* tight tolerances, the error is tens of microvolts
option reltol=1e-5 vntol=1e-8 abstol=1e-14
tran 0.1n 1800n

* The sample is read 0.5 ns before the input gates start to open (en_b leaves
* vss), after vtop has been released. Later turn-off charge lands on the floating
* bottom plates, which the coarse switches then drive, so it is not part of the
* sample. It is referred to vhold, whose matched reset injection the comparator
* cancels. Then vin steps to 0 V, and any change of the held value is added, so a
* gate that never opens cannot pass.
meas tran topen when v(xgate.en_b)=0.05 rise=last
let tread = topen - 0.5e-9
meas tran b3 find v(bc3) at=$&tread
meas tran b2 find v(bc2) at=$&tread
meas tran b1 find v(bc1) at=$&tread
meas tran b0 find v(bc0) at=$&tread
meas tran top find v(vtop) at=$&tread
meas tran hold find v(vhold) at=$&tread
let stored = (32*b3 + 16*b2 + 8*b1 + 8*b0)/64 - top
let ideal = 1.2 - hold
let sample_lsb = (stored - ideal)/1.171875e-3

meas tran h3 find v(bc3) at=1764n
meas tran h2 find v(bc2) at=1764n
meas tran h1 find v(bc1) at=1764n
meas tran h0 find v(bc0) at=1764n
meas tran htop find v(vtop) at=1764n
meas tran e3 find v(bc3) at=1795n
meas tran e2 find v(bc2) at=1795n
meas tran e1 find v(bc1) at=1795n
meas tran e0 find v(bc0) at=1795n
meas tran etop find v(vtop) at=1795n
let held = (32*h3 + 16*h2 + 8*h1 + 8*h0)/64 - htop
let final = (32*e3 + 16*e2 + 8*e1 + 8*e0)/64 - etop
let droop_lsb = (final - held)/1.171875e-3
let topen_ns = (topen - 1750e-9)*1e9
let err = abs(sample_lsb) + abs(droop_lsb)
echo "open_delay_ns = $&topen_ns"
echo "sample_lsb = $&sample_lsb"
echo "droop_lsb = $&droop_lsb"
echo "error_lsb = $&err"
.endc

.end
