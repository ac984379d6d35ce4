* Donresi input settling, up and down steps through 1 kOhm from the plates' previous state

* Up step: 0 to 1.2 V with every plate on vss, sampling edge at tsmp1.
* Down step: 1.2 V to 0.07 V with the plates on coarse code 110 from the conversion
* before, sampling edge at tsmp2. After each edge vin jumps to the far end of the range.
.param ta1=500n tsmp1=1750n ta2=2750n tsmp2=4000n
.param vhigh=1.2 vlow=0.07

* sources with their real impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefsrc vref_src 0 {vref}
Rref vref_src vref 100
Vinsrc vin_src 0 PWL(0 0 {ta1} 0 {ta1+2n} {vhigh} {tsmp1+15n} {vhigh} {tsmp1+17n} 0
+ {tsmp1+200n} 0 {tsmp1+202n} {vlow} {tsmp2+15n} {vlow} {tsmp2+17n} {vhigh})
Rin vin_src vin 1k

* controls as the logic drives them, cycles 0-4 acquire
* Reset and vcm_en come on 500 ns before each acquisition, later than the logic's cycle 17
* (750 ns), which leaves the vcm source less time. The preamp is off from then until
* cycle 1 of each acquisition, as the logic has it. Before the up step the coarse bits sit
* at 000, so every plate starts on vss. Before the down step they hold 110, the last code
* of a conversion near 1 V, and the input has already moved to its new level, as it does
* in the middle of the conversion before. The bits take the mid-scale state 100 while the
* coarse switches are off. After the down step's checks, bit 0 alone steps the plates once
* more to weigh vtop (below).
Vsample sample_src 0 PWL(0 0 {ta1} 0 {ta1+2n} {vdd} {tsmp1} {vdd} {tsmp1+2n} 0
+ {ta2} 0 {ta2+2n} {vdd} {tsmp2} {vdd} {tsmp2+2n} 0)
Vboost boost_src 0 PWL(0 0 {ta1+250n} 0 {ta1+252n} {vdd} {tsmp1} {vdd} {tsmp1+2n} 0
+ {ta2+250n} 0 {ta2+252n} {vdd} {tsmp2} {vdd} {tsmp2+2n} 0)
Vreset reset_src 0 PWL(0 {vdd} {tsmp1} {vdd} {tsmp1+2n} 0
+ {ta2-500n} 0 {ta2-498n} {vdd} {tsmp2} {vdd} {tsmp2+2n} 0)
Vvcmen vcm_en_src 0 PWL(0 {vdd} {tsmp1} {vdd} {tsmp1+2n} 0
+ {ta2-500n} 0 {ta2-498n} {vdd} {tsmp2} {vdd} {tsmp2+2n} 0)
Vpreamp preamp_src 0 PWL(0 0 {ta1+250n} 0 {ta1+252n} {vdd} {ta2-500n} {vdd} {ta2-498n} 0
+ {ta2+250n} 0 {ta2+252n} {vdd})
Vcb2 cb2_src 0 PWL(0 0 {ta1+500n} 0 {ta1+502n} {vdd} {tsmp2+105n} {vdd} {tsmp2+107n} 0)
Vcb1 cb1_src 0 PWL(0 0 {tsmp1+200n} 0 {tsmp1+202n} {vdd} {ta2+250n} {vdd} {ta2+252n} 0)
Vcb0 cb0_src 0 PWL(0 0 {tsmp2+125n} 0 {tsmp2+127n} {vdd})
Vpd pd_src 0 0
Xbsample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
Xbboost boost_src vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
Xbreset reset_src vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xbvcmen vcm_en_src vss vss vdd vdd vcm_en sky130_fd_sc_hd__buf_2
Xbpreamp preamp_src vss vss vdd vdd preamp_en sky130_fd_sc_hd__buf_2
Xbcb2 cb2_src vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_2
Xbcb1 cb1_src vss vss vdd vdd cb1 sky130_fd_sc_hd__buf_2
Xbcb0 cb0_src vss vss vdd vdd cb0 sky130_fd_sc_hd__buf_2
Xbpd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* sampling path with its neighbours: coarse and fine switches, array, reset switch,
* comparator input and the bias cell's vcm source
Xgate vin bc3 bc2 bc1 bc0 sample boost vdd vss sample_gate
Xcoarse2a bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse2b bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse2c bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse2d bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse1a bc2 vref sample cb1 vdd vss coarse_switch
Xcoarse1b bc2 vref sample cb1 vdd vss coarse_switch
Xcoarse0 bc1 vref sample cb0 vdd vss coarse_switch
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
* edges at 1750n and 4000n, as the sources above have them
tran 0.1n 4155n

* Each sample is read 0.5 ns before the input gates start to open (en_b leaves vss),
* after vtop has been released. Later turn-off charge lands on the floating bottom
* plates, which the coarse switches then drive, so it is not part of the sample.
*
* The charge held on vtop is weighed against the input's charge on the 64 coarse
* units. An error on the plates counts by its group's share of 64 units, and an error
* on vtop by all of vtop's capacitance over 64 units: the array's other units, the
* bridge, the preamp's gates and the wiring. That weight is measured at the end of the
* run, where vtop still floats. With the plates on 000, vtop sits about 40 mV below
* vhold, and bit 0 then moves 8 units to vref, which lifts vtop about 85 mV across vhold.
* A larger step would weigh the preamp's gates away from the balance point, where its
* pair sits at the release and at every decision. vtop is referred to vhold, whose
* matched reset injection the comparator cancels.
*
* 100 ns after each edge every plate must sit on the level its coarse switch gives it
* (bc3 on vref, the rest on vss) although vin has meanwhile jumped across the range, so
* an input gate that stays on in conversion cannot pass.

* up step
meas tran topen1 when v(xgate.en_b)=0.05 rise=1 td=1650n
let tread1 = topen1 - 0.5e-9
meas tran up_b3 find v(bc3) at=$&tread1
meas tran up_b2 find v(bc2) at=$&tread1
meas tran up_b1 find v(bc1) at=$&tread1
meas tran up_b0 find v(bc0) at=$&tread1
meas tran up_top find v(vtop) at=$&tread1
meas tran up_hold find v(vhold) at=$&tread1
meas tran up_in find v(vin_src) at=$&tread1
meas tran up_d3 find v(bc3) at=1850n
meas tran up_d2 find v(bc2) at=1850n
meas tran up_d1 find v(bc1) at=1850n
meas tran up_d0 find v(bc0) at=1850n
meas tran up_dref find v(vref) at=1850n

* down step
meas tran topen2 when v(xgate.en_b)=0.05 rise=1 td=3900n
let tread2 = topen2 - 0.5e-9
meas tran down_b3 find v(bc3) at=$&tread2
meas tran down_b2 find v(bc2) at=$&tread2
meas tran down_b1 find v(bc1) at=$&tread2
meas tran down_b0 find v(bc0) at=$&tread2
meas tran down_top find v(vtop) at=$&tread2
meas tran down_hold find v(vhold) at=$&tread2
meas tran down_in find v(vin_src) at=$&tread2
meas tran down_d3 find v(bc3) at=4100n
meas tran down_d2 find v(bc2) at=4100n
meas tran down_d1 find v(bc1) at=4100n
meas tran down_d0 find v(bc0) at=4100n
meas tran down_dref find v(vref) at=4100n

* weight of vtop
meas tran low3 find v(bc3) at=4125n
meas tran low2 find v(bc2) at=4125n
meas tran low1 find v(bc1) at=4125n
meas tran low0 find v(bc0) at=4125n
meas tran lowtop find v(vtop) at=4125n
meas tran lowhold find v(vhold) at=4125n
meas tran high3 find v(bc3) at=4153n
meas tran high2 find v(bc2) at=4153n
meas tran high1 find v(bc1) at=4153n
meas tran high0 find v(bc0) at=4153n
meas tran hightop find v(vtop) at=4153n
meas tran highhold find v(vhold) at=4153n
let moved = (32*(high3 - low3) + 16*(high2 - low2) + 8*(high1 - low1) + 8*(high0 - low0))/64
let weight = moved/(hightop - highhold - lowtop + lowhold)

let lsb = 1.171875e-3

let up_plates = (32*up_b3 + 16*up_b2 + 8*up_b1 + 8*up_b0)/64
let up_sample_lsb = (up_plates - up_in - weight*(up_top - up_hold))/lsb
let up_plate_lsb = (32*(up_d3 - up_dref) + 16*up_d2 + 8*up_d1 + 8*up_d0)/64/lsb
let up_error = abs(up_sample_lsb) + abs(up_plate_lsb)

let down_plates = (32*down_b3 + 16*down_b2 + 8*down_b1 + 8*down_b0)/64
let down_sample_lsb = (down_plates - down_in - weight*(down_top - down_hold))/lsb
let down_plate_lsb = (32*(down_d3 - down_dref) + 16*down_d2 + 8*down_d1 + 8*down_d0)/64/lsb
let down_error = abs(down_sample_lsb) + abs(down_plate_lsb)

let err = (up_error + down_error)/2 + abs(up_error - down_error)/2
let up_open_ns = (topen1 - 1750e-9)*1e9
let down_open_ns = (topen2 - 4000e-9)*1e9
echo "top_weight = $&weight"
echo "up_open_delay_ns = $&up_open_ns"
echo "up_sample_lsb = $&up_sample_lsb"
echo "up_plate_lsb = $&up_plate_lsb"
echo "up_error_lsb = $&up_error"
echo "down_open_delay_ns = $&down_open_ns"
echo "down_sample_lsb = $&down_sample_lsb"
echo "down_plate_lsb = $&down_plate_lsb"
echo "down_error_lsb = $&down_error"
echo "error_lsb = $&err"
.endc

.end
