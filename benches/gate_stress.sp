* Donresi gate-oxide stress of the input path, at 1.2 V, vdd and 0.3 V below vss through 1 kOhm

* three conversions, 5 us apart, from 1, 6 and 11 us; each level arrives 2.5 us before its own
.param ta=1u period=5u

* sources with their real impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefsrc vref_src 0 {vref}
Rref vref_src vref 100
Vinsrc vin_src 0 PWL(0 1.2 {ta+period-2.5u} 1.2 {ta+period-2.45u} {vdd}
+ {ta+2*period-2.5u} {vdd} {ta+2*period-2.45u} -0.3)
Rin vin_src vin 1k

* controls as the logic drives them: acquisition in cycles 0-4, reset and vcm_en from cycle 17.
* The 1.2 V and vdd conversions end at code 1023: coarse bits 1 and 0 are set from cycle 6 until
* the next acquisition's 0->1 edge, where they return to mid-scale (bit 2 set) with their
* switches off; every fine bit is set from cycle 9 until 17->18, where the fine DAC returns to
* its zero (64) and pulls vx below vss. The -0.3 V conversion stays at mid-scale.
Vsample sample_src 0 PULSE(0 {vdd} {ta} 2n 2n 1248n {period})
Vboost boost_src 0 PULSE(0 {vdd} {ta+250n} 2n 2n 998n {period})
Vreset reset_src 0 PULSE(0 {vdd} {ta-750n} 2n 2n 1998n {period})
Vvcmen vcm_en_src 0 PULSE(0 {vdd} {ta-750n} 2n 2n 1998n {period})
Vpreamp preamp_src 0 PULSE(0 {vdd} {ta+250n} 2n 2n 3998n {period})
Vcb1 cb1_src 0 PWL(0 0 {ta+1500n} 0 {ta+1502n} {vdd} {ta+period+250n} {vdd} {ta+period+252n} 0
+ {ta+period+1500n} 0 {ta+period+1502n} {vdd} {ta+2*period+250n} {vdd} {ta+2*period+252n} 0)
Vfine fine_src 0 PWL(0 0 {ta+2250n} 0 {ta+2252n} {vdd} {ta+4500n} {vdd} {ta+4502n} 0
+ {ta+period+2250n} 0 {ta+period+2252n} {vdd} {ta+period+4500n} {vdd} {ta+period+4502n} 0)
Vpd pd_src 0 0
Vlow low 0 0
Vhigh high 0 {vdd}
Xbsample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
Xbboost boost_src vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
Xbreset reset_src vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xbvcmen vcm_en_src vss vss vdd vdd vcm_en sky130_fd_sc_hd__buf_2
Xbpreamp preamp_src vss vss vdd vdd preamp_en sky130_fd_sc_hd__buf_2
Xbcb2 high vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_2
Xbpd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
Xbcb1 cb1_src vss vss vdd vdd cb1 sky130_fd_sc_hd__buf_2
Xbcb0 cb1_src vss vss vdd vdd cb0 sky130_fd_sc_hd__buf_2
Xbcompare low vss vss vdd vdd compare sky130_fd_sc_hd__buf_2
Xbclk low vss vss vdd vdd clk_cmp sky130_fd_sc_hd__buf_2

* fine DAC, 64 at rest and 255 at the end of a 1023 search
Xbfb7 fine_src vss vss vdd vdd fb7 sky130_fd_sc_hd__buf_2
Xbfb6 high vss vss vdd vdd fb6 sky130_fd_sc_hd__buf_2
Xbfb5 fine_src vss vss vdd vdd fb5 sky130_fd_sc_hd__buf_2
Xbfb4 fine_src vss vss vdd vdd fb4 sky130_fd_sc_hd__buf_2
Xbfb3 fine_src vss vss vdd vdd fb3 sky130_fd_sc_hd__buf_2
Xbfb2 fine_src vss vss vdd vdd fb2 sky130_fd_sc_hd__buf_2
Xbfb1 fine_src vss vss vdd vdd fb1 sky130_fd_sc_hd__buf_2
Xbfb0 fine_src vss vss vdd vdd fb0 sky130_fd_sc_hd__buf_2

* the analog core itself, with its estimated wires
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/donresi_core.spice
Xcore vin vref clk_cmp sample boost reset vcm_en preamp_en compare
+ cb2 cb1 cb0 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0 pd cmp vdd vss donresi_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every net that a device of the three cells touches must be saved. The post script reads
* the devices from the simulated netlist and refuses a run that lacks one of their nets.
save v(vin) v(vin_src) v(vref) v(vref_src) v(vdd) v(vss) v(sample) v(boost) v(reset) v(cb2) v(cb1) v(cb0)
+ v(xcore.bc3) v(xcore.bc2) v(xcore.bc1) v(xcore.bc0) v(xcore.vtop) v(xcore.vhold) v(xcore.vx) v(xcore.vcm) i(vinsrc)
+ v(xcore.xreset.reset_b) v(xcore.xreset.reset_limited)
+ v(xcore.xsample.s_n) v(xcore.xsample.sdly) v(xcore.xsample.s_a) v(xcore.xsample.s_b) v(xcore.xsample.en_n) v(xcore.xsample.en) v(xcore.xsample.en_hi) v(xcore.xsample.en_b)
+ v(xcore.xsample.b_n) v(xcore.xsample.pre) v(xcore.xsample.start) v(xcore.xsample.start_mid) v(xcore.xsample.pre_off) v(xcore.xsample.pre_mid) v(xcore.xsample.bst_l) v(xcore.xsample.bstb_l) v(xcore.xsample.bdly) v(xcore.xsample.b_a) v(xcore.xsample.b_b) v(xcore.xsample.bst_b) v(xcore.xsample.bst)
+ v(xcore.xsample.ctop) v(xcore.xsample.cbot) v(xcore.xsample.hgate) v(xcore.xsample.gate) v(xcore.xsample.zgate) v(xcore.xsample.zhold)
+ v(xcore.xsample.gmid) v(xcore.xsample.hmid)
+ v(xcore.xcoarse2a.delay1) v(xcore.xcoarse2a.delay2) v(xcore.xcoarse2a.delay3) v(xcore.xcoarse2a.delay4)
+ v(xcore.xcoarse2a.enable_mid) v(xcore.xcoarse2a.enable) v(xcore.xcoarse2a.enable_b) v(xcore.xcoarse2a.gate_p)
+ v(xcore.xcoarse2a.nand_mid) v(xcore.xcoarse2a.nor_mid) v(xcore.xcoarse2a.gate_n) v(xcore.xcoarse2a.gate_hi)
+ v(xcore.xcoarse2a.bit_late_b) v(xcore.xcoarse2a.bit_late) v(xcore.xcoarse2a.nand_low) v(xcore.xcoarse2a.nor_low)
+ v(xcore.xcoarse1a.delay1) v(xcore.xcoarse1a.delay2) v(xcore.xcoarse1a.delay3) v(xcore.xcoarse1a.delay4)
+ v(xcore.xcoarse1a.enable_mid) v(xcore.xcoarse1a.enable) v(xcore.xcoarse1a.enable_b) v(xcore.xcoarse1a.gate_p)
+ v(xcore.xcoarse1a.nand_mid) v(xcore.xcoarse1a.nor_mid) v(xcore.xcoarse1a.gate_n) v(xcore.xcoarse1a.gate_hi)
+ v(xcore.xcoarse1a.bit_late_b) v(xcore.xcoarse1a.bit_late) v(xcore.xcoarse1a.nand_low) v(xcore.xcoarse1a.nor_low)
+ v(xcore.xcoarse0.delay1) v(xcore.xcoarse0.delay2) v(xcore.xcoarse0.delay3) v(xcore.xcoarse0.delay4)
+ v(xcore.xcoarse0.enable_mid) v(xcore.xcoarse0.enable) v(xcore.xcoarse0.enable_b) v(xcore.xcoarse0.gate_p)
+ v(xcore.xcoarse0.nand_mid) v(xcore.xcoarse0.nor_mid) v(xcore.xcoarse0.gate_n) v(xcore.xcoarse0.gate_hi)
+ v(xcore.xcoarse0.bit_late_b) v(xcore.xcoarse0.bit_late) v(xcore.xcoarse0.nand_low) v(xcore.xcoarse0.nor_low)
+ v(xcore.xterminator.delay1) v(xcore.xterminator.delay2) v(xcore.xterminator.delay3) v(xcore.xterminator.delay4)
+ v(xcore.xterminator.enable_mid) v(xcore.xterminator.enable) v(xcore.xterminator.enable_b) v(xcore.xterminator.gate_p)
+ v(xcore.xterminator.nand_mid) v(xcore.xterminator.nor_mid) v(xcore.xterminator.gate_n) v(xcore.xterminator.gate_hi)
+ v(xcore.xterminator.bit_late_b) v(xcore.xterminator.bit_late) v(xcore.xterminator.nand_low) v(xcore.xterminator.nor_low)

* Trapezoidal integration rang on the floating cascode midpoints of sample_gate and left one
* at 2.8 V, above every node around it. Gear integration with a 0.2 ns step limit does not.
option method=gear
tran 0.5n 16u 0 0.2n

wrdata gate_stress.txt v(vin) v(vin_src) v(vref) v(vref_src) v(vdd) v(vss) v(sample) v(boost) v(reset) v(cb2) v(cb1) v(cb0)
+ v(xcore.bc3) v(xcore.bc2) v(xcore.bc1) v(xcore.bc0) v(xcore.vtop) v(xcore.vhold) v(xcore.vx) v(xcore.vcm) i(vinsrc)
+ v(xcore.xreset.reset_b) v(xcore.xreset.reset_limited)
+ v(xcore.xsample.s_n) v(xcore.xsample.sdly) v(xcore.xsample.s_a) v(xcore.xsample.s_b) v(xcore.xsample.en_n) v(xcore.xsample.en) v(xcore.xsample.en_hi) v(xcore.xsample.en_b)
+ v(xcore.xsample.b_n) v(xcore.xsample.pre) v(xcore.xsample.start) v(xcore.xsample.start_mid) v(xcore.xsample.pre_off) v(xcore.xsample.pre_mid) v(xcore.xsample.bst_l) v(xcore.xsample.bstb_l) v(xcore.xsample.bdly) v(xcore.xsample.b_a) v(xcore.xsample.b_b) v(xcore.xsample.bst_b) v(xcore.xsample.bst)
+ v(xcore.xsample.ctop) v(xcore.xsample.cbot) v(xcore.xsample.hgate) v(xcore.xsample.gate) v(xcore.xsample.zgate) v(xcore.xsample.zhold)
+ v(xcore.xsample.gmid) v(xcore.xsample.hmid)
+ v(xcore.xcoarse2a.delay1) v(xcore.xcoarse2a.delay2) v(xcore.xcoarse2a.delay3) v(xcore.xcoarse2a.delay4)
+ v(xcore.xcoarse2a.enable_mid) v(xcore.xcoarse2a.enable) v(xcore.xcoarse2a.enable_b) v(xcore.xcoarse2a.gate_p)
+ v(xcore.xcoarse2a.nand_mid) v(xcore.xcoarse2a.nor_mid) v(xcore.xcoarse2a.gate_n) v(xcore.xcoarse2a.gate_hi)
+ v(xcore.xcoarse2a.bit_late_b) v(xcore.xcoarse2a.bit_late) v(xcore.xcoarse2a.nand_low) v(xcore.xcoarse2a.nor_low)
+ v(xcore.xcoarse1a.delay1) v(xcore.xcoarse1a.delay2) v(xcore.xcoarse1a.delay3) v(xcore.xcoarse1a.delay4)
+ v(xcore.xcoarse1a.enable_mid) v(xcore.xcoarse1a.enable) v(xcore.xcoarse1a.enable_b) v(xcore.xcoarse1a.gate_p)
+ v(xcore.xcoarse1a.nand_mid) v(xcore.xcoarse1a.nor_mid) v(xcore.xcoarse1a.gate_n) v(xcore.xcoarse1a.gate_hi)
+ v(xcore.xcoarse1a.bit_late_b) v(xcore.xcoarse1a.bit_late) v(xcore.xcoarse1a.nand_low) v(xcore.xcoarse1a.nor_low)
+ v(xcore.xcoarse0.delay1) v(xcore.xcoarse0.delay2) v(xcore.xcoarse0.delay3) v(xcore.xcoarse0.delay4)
+ v(xcore.xcoarse0.enable_mid) v(xcore.xcoarse0.enable) v(xcore.xcoarse0.enable_b) v(xcore.xcoarse0.gate_p)
+ v(xcore.xcoarse0.nand_mid) v(xcore.xcoarse0.nor_mid) v(xcore.xcoarse0.gate_n) v(xcore.xcoarse0.gate_hi)
+ v(xcore.xcoarse0.bit_late_b) v(xcore.xcoarse0.bit_late) v(xcore.xcoarse0.nand_low) v(xcore.xcoarse0.nor_low)
+ v(xcore.xterminator.delay1) v(xcore.xterminator.delay2) v(xcore.xterminator.delay3) v(xcore.xterminator.delay4)
+ v(xcore.xterminator.enable_mid) v(xcore.xterminator.enable) v(xcore.xterminator.enable_b) v(xcore.xterminator.gate_p)
+ v(xcore.xterminator.nand_mid) v(xcore.xterminator.nor_mid) v(xcore.xterminator.gate_n) v(xcore.xterminator.gate_hi)
+ v(xcore.xterminator.bit_late_b) v(xcore.xterminator.bit_late) v(xcore.xterminator.nand_low) v(xcore.xterminator.nor_low)

.endc

.end
