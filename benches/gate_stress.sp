* Donresi gate-oxide stress of the input path, at 1.2 V, 0.3 V below vss and vdd through 1 kOhm

* three acquisitions, 5 us apart, at 0.5, 5.5 and 10.5 us; each level arrives 2.5 us before its own
.param ta=500n period=5u

* sources with their real impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefsrc vref_src 0 {vref}
Rref vref_src vref 100
Vinsrc vin_src 0 PWL(0 1.2 {ta+period-2.5u} 1.2 {ta+period-2.45u} -0.3
+ {ta+2*period-2.5u} -0.3 {ta+2*period-2.45u} {vdd})
Rin vin_src vin 1k

* controls as the logic drives them, cycles 0-4 acquire, coarse bits 000 before acquisition and
* the mid-scale state 100 from cycle 2 to the end of the search
Vsample sample_src 0 PULSE(0 {vdd} {ta} 2n 2n 1248n {period})
Vboost boost_src 0 PULSE(0 {vdd} {ta+250n} 2n 2n 998n {period})
Vreset reset_src 0 PULSE(0 {vdd} {ta} 2n 2n 1248n {period})
Vvcmen vcm_en_src 0 PULSE(0 {vdd} {ta} 2n 2n 1248n {period})
Vpreamp preamp_src 0 PULSE(0 {vdd} {ta+1000n} 2n 2n 3248n {period})
Vcb2 cb2_src 0 PULSE(0 {vdd} {ta+500n} 2n 2n 3748n {period})
Vpd pd_src 0 0
Xbsample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
Xbboost boost_src vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
Xbreset reset_src vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xbvcmen vcm_en_src vss vss vdd vdd vcm_en sky130_fd_sc_hd__buf_2
Xbpreamp preamp_src vss vss vdd vdd preamp_en sky130_fd_sc_hd__buf_2
Xbcb2 cb2_src vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_2
Xbpd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* sampling path with its neighbours, as in the core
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
Xreset vtop vhold vx vcm reset vdd vss reset_switch
Xcomparator vtop vhold vss vss preamp_en ibias cmp vdd vss comparator
Xbias vref vcm ibias vcm_en pd vdd vss bias
.include $ROOT/spice/comparator.spice

* Wires between the array's pins and its neighbours, estimated as in the core. vx and the
* bottom-plate buses inside the array come from its extraction.
Cwtop vtop vss 15f
Cwhold vhold vss 10f
Cw3 bc3 vss 5f
Cw2 bc2 vss 5f
Cw1 bc1 vss 5f
Cw0 bc0 vss 5f
Cwref vref vss 60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every net that a device of the three cells touches must be saved. The post script reads
* the devices from the simulated netlist and refuses a run that lacks one of their nets.
save v(vin) v(vin_src) v(vref) v(vref_src) v(vdd) v(vss) v(sample) v(boost) v(reset) v(cb2)
+ v(bc3) v(bc2) v(bc1) v(bc0) v(vtop) v(vhold) v(vx) v(vcm) i(vinsrc)
+ v(xgate.s_n) v(xgate.sdly) v(xgate.s_a) v(xgate.s_b) v(xgate.en_n) v(xgate.en) v(xgate.en_hi) v(xgate.en_b)
+ v(xgate.b_n) v(xgate.bdly) v(xgate.b_a) v(xgate.b_b) v(xgate.bst_b) v(xgate.bst)
+ v(xgate.ctop) v(xgate.cbot) v(xgate.hgate) v(xgate.gate) v(xgate.zgate) v(xgate.zhold)
+ v(xgate.gmid) v(xgate.hmid)
+ v(xcoarse2a.delay1) v(xcoarse2a.delay2) v(xcoarse2a.delay3) v(xcoarse2a.delay4)
+ v(xcoarse2a.enable_mid) v(xcoarse2a.enable) v(xcoarse2a.enable_b) v(xcoarse2a.gate_p)
+ v(xcoarse2a.nand_mid) v(xcoarse2a.nor_mid) v(xcoarse2a.gate_n)
+ v(xcoarse1a.delay1) v(xcoarse1a.delay2) v(xcoarse1a.delay3) v(xcoarse1a.delay4)
+ v(xcoarse1a.enable_mid) v(xcoarse1a.enable) v(xcoarse1a.enable_b) v(xcoarse1a.gate_p)
+ v(xcoarse1a.nand_mid) v(xcoarse1a.nor_mid) v(xcoarse1a.gate_n)
+ v(xcoarse0.delay1) v(xcoarse0.delay2) v(xcoarse0.delay3) v(xcoarse0.delay4)
+ v(xcoarse0.enable_mid) v(xcoarse0.enable) v(xcoarse0.enable_b) v(xcoarse0.gate_p)
+ v(xcoarse0.nand_mid) v(xcoarse0.nor_mid) v(xcoarse0.gate_n)
+ v(xterminator.delay1) v(xterminator.delay2) v(xterminator.delay3) v(xterminator.delay4)
+ v(xterminator.enable_mid) v(xterminator.enable) v(xterminator.enable_b) v(xterminator.gate_p)
+ v(xterminator.nand_mid) v(xterminator.nor_mid) v(xterminator.gate_n)

* Trapezoidal integration rang on the floating cascode midpoints of sample_gate and left one
* at 2.8 V, above every node around it. Gear integration with a 0.2 ns step limit does not.
option method=gear
tran 0.5n 12.5u 0 0.2n

wrdata gate_stress.txt v(vin) v(vin_src) v(vref) v(vref_src) v(vdd) v(vss) v(sample) v(boost) v(reset) v(cb2)
+ v(bc3) v(bc2) v(bc1) v(bc0) v(vtop) v(vhold) v(vx) v(vcm) i(vinsrc)
+ v(xgate.s_n) v(xgate.sdly) v(xgate.s_a) v(xgate.s_b) v(xgate.en_n) v(xgate.en) v(xgate.en_hi) v(xgate.en_b)
+ v(xgate.b_n) v(xgate.bdly) v(xgate.b_a) v(xgate.b_b) v(xgate.bst_b) v(xgate.bst)
+ v(xgate.ctop) v(xgate.cbot) v(xgate.hgate) v(xgate.gate) v(xgate.zgate) v(xgate.zhold)
+ v(xgate.gmid) v(xgate.hmid)
+ v(xcoarse2a.delay1) v(xcoarse2a.delay2) v(xcoarse2a.delay3) v(xcoarse2a.delay4)
+ v(xcoarse2a.enable_mid) v(xcoarse2a.enable) v(xcoarse2a.enable_b) v(xcoarse2a.gate_p)
+ v(xcoarse2a.nand_mid) v(xcoarse2a.nor_mid) v(xcoarse2a.gate_n)
+ v(xcoarse1a.delay1) v(xcoarse1a.delay2) v(xcoarse1a.delay3) v(xcoarse1a.delay4)
+ v(xcoarse1a.enable_mid) v(xcoarse1a.enable) v(xcoarse1a.enable_b) v(xcoarse1a.gate_p)
+ v(xcoarse1a.nand_mid) v(xcoarse1a.nor_mid) v(xcoarse1a.gate_n)
+ v(xcoarse0.delay1) v(xcoarse0.delay2) v(xcoarse0.delay3) v(xcoarse0.delay4)
+ v(xcoarse0.enable_mid) v(xcoarse0.enable) v(xcoarse0.enable_b) v(xcoarse0.gate_p)
+ v(xcoarse0.nand_mid) v(xcoarse0.nor_mid) v(xcoarse0.gate_n)
+ v(xterminator.delay1) v(xterminator.delay2) v(xterminator.delay3) v(xterminator.delay4)
+ v(xterminator.enable_mid) v(xterminator.enable) v(xterminator.enable_b) v(xterminator.gate_p)
+ v(xterminator.nand_mid) v(xterminator.nor_mid) v(xterminator.gate_n)

.endc

.end
