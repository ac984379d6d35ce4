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

* controls as the logic drives them, cycles 0-4 acquire
* Reset and vcm_en come on 500 ns before acquisition, later than the logic's cycle 17
* (750 ns), which leaves the vcm source less time. The coarse bits sit at 000 before
* acquisition, so every plate starts on vss, and take the mid-scale state 100 halfway
* through, while the coarse switches are off.
Vsample sample_src 0 PULSE(0 {vdd} {ta} 2n 2n 1248n 10u)
Vboost boost_src 0 PULSE(0 {vdd} {ta+250n} 2n 2n 998n 10u)
Vreset reset_src 0 PULSE(0 {vdd} 0 2n 2n {ta+1248n} 10u)
Vvcmen vcm_en_src 0 PULSE(0 {vdd} 0 2n 2n {ta+1248n} 10u)
Vpreamp preamp_src 0 PULSE(0 {vdd} {ta+1000n} 2n 2n 10u 20u)
Vcb2 cb2_src 0 PULSE(0 {vdd} {ta+500n} 2n 2n 10u 20u)
Vpd pd_src 0 0
Xbsample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
Xbboost boost_src vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
Xbreset reset_src vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xbvcmen vcm_en_src vss vss vdd vdd vcm_en sky130_fd_sc_hd__buf_2
Xbpreamp preamp_src vss vss vdd vdd preamp_en sky130_fd_sc_hd__buf_2
Xbcb2 cb2_src vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_2
Xbpd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* sampling path with its neighbours: coarse and fine switches, array, reset switch,
* comparator input and the bias cell's vcm source
Xgate vin bc3 bc2 bc1 bc0 sample boost vdd vss sample_gate
Xcoarse2a bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse2b bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse2c bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse2d bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse1a bc2 vref sample vss vdd vss coarse_switch
Xcoarse1b bc2 vref sample vss vdd vss coarse_switch
Xcoarse0 bc1 vref sample vss vdd vss coarse_switch
Xterminator bc0 vref sample vss vdd vss coarse_switch
Xfine7 bf7 vref vss vdd vss fine_switch
Xfine6 bf6 vref vdd vdd vss fine_switch
Xfine5 bf5 vref vss vdd vss fine_switch
Xfine4 bf4 vref vss vdd vss fine_switch
Xfine3 bf3 vref vss vdd vss fine_switch
Xfine2 bf2 vref vss vdd vss fine_switch
Xfine1 bf1 vref vss vdd vss fine_switch
Xfine0 bf0 vref vss vdd vss fine_switch
Xarray vtop vx vhold bc3 bc2 bc1 bc0 bf7 bf6 bf5 bf4 bf3 bf2 bf1 bf0 vss cap_array
Xreset vtop vhold vx vcm reset sample vdd vss reset_switch
Xcomparator vtop vhold vss vss preamp_en ibias cmp vdd vss comparator
Xbias vref vcm ibias vcm_en pd vdd vss bias
.include $ROOT/spice/comparator.spice

* wires between the array and its neighbours, estimated as in the core
Cwtop vtop vss 15f
Cwhold vhold vss 10f
Cw3 bc3 vss 5f
Cw2 bc2 vss 5f
Cw1 bc1 vss 5f
Cw0 bc0 vss 5f

.control
set num_threads=1

* tight tolerances, the error is tens of microvolts
option reltol=1e-5 vntol=1e-8 abstol=1e-14
tran 0.1n 1900n

* The sample is read 0.5 ns before the input gates start to open (en_b leaves
* vss), after vtop has been released. Later turn-off charge lands on the floating
* bottom plates, which the coarse switches then drive, so it is not part of the
* sample. It is referred to vhold, whose matched reset injection the comparator
* cancels.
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

* 100 ns after the sampling edge every plate must sit on the level its coarse switch
* gives it (bc3 on vref, the rest on vss) although vin has meanwhile stepped to 0 V,
* so an input gate that stays on in conversion cannot pass.
meas tran d3 find v(bc3) at=1850n
meas tran d2 find v(bc2) at=1850n
meas tran d1 find v(bc1) at=1850n
meas tran d0 find v(bc0) at=1850n
meas tran dref find v(vref) at=1850n
let plate_lsb = (32*(d3 - dref) + 16*d2 + 8*d1 + 8*d0)/64/1.171875e-3
let topen_ns = (topen - 1750e-9)*1e9
let err = abs(sample_lsb) + abs(plate_lsb)
echo "open_delay_ns = $&topen_ns"
echo "sample_lsb = $&sample_lsb"
echo "plate_lsb = $&plate_lsb"
echo "error_lsb = $&err"
.endc

.end
