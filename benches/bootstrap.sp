* Donresi input-gate start: two acquisitions from power-up, lift over each

* Frames of 5 us as the logic runs them: sample rises at cycle 0, boost at cycle 1, both
* fall on the sampling edge 1.25 us later. The first frame starts from the operating
* point with the gates discharged and the input at 0.6 V. After the first sampling edge the
* input moves to 1.2 V and the coarse bits take 111, as a conversion would leave them. Before
* this start was mended, 2 of 20 mismatch samples at ss_cold lost the lift, one in each frame.
.param tf=5u ta=250n tb=500n tsmp=1500n

* sources with their real impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefsrc vref_src 0 {vref}
Rref vref_src vref 100
Vinsrc vin_src 0 PWL(0 0.6 {tsmp+20n} 0.6 {tsmp+22n} 1.2)
Rin vin_src vin 1k
Vvcm vcm 0 {vdd/3}

Vsample sample_src 0 PWL(0 0 {ta} 0 {ta+2n} {vdd} {tsmp} {vdd} {tsmp+2n} 0
+ {tf+ta} 0 {tf+ta+2n} {vdd} {tf+tsmp} {vdd} {tf+tsmp+2n} 0)
Vboost boost_src 0 PWL(0 0 {tb} 0 {tb+2n} {vdd} {tsmp} {vdd} {tsmp+2n} 0
+ {tf+tb} 0 {tf+tb+2n} {vdd} {tf+tsmp} {vdd} {tf+tsmp+2n} 0)
* Reset opens on the sampling edge and comes back 250 ns before the next acquisition, later
* than the logic's cycle 17; the top plates only need a level for the bottom plates to sample
* against here.
Vreset reset_src 0 PWL(0 {vdd} {tsmp} {vdd} {tsmp+2n} 0
+ {tf+ta-250n} 0 {tf+ta-248n} {vdd} {tf+tsmp} {vdd} {tf+tsmp+2n} 0)
Vcb2 cb2_src 0 PWL(0 0 {tsmp+200n} 0 {tsmp+202n} {vdd})
Vcb1 cb1_src 0 PWL(0 0 {tsmp+200n} 0 {tsmp+202n} {vdd})
Vcb0 cb0_src 0 PWL(0 0 {tsmp+200n} 0 {tsmp+202n} {vdd})
Xbsample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
Xbboost boost_src vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
Xbreset reset_src vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xbcb2 cb2_src vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_2
Xbcb1 cb1_src vss vss vdd vdd cb1 sky130_fd_sc_hd__buf_2
Xbcb0 cb0_src vss vss vdd vdd cb0 sky130_fd_sc_hd__buf_2

* input gates, coarse switches and array; the top plates rest on an ideal vcm, and the fine
* plates, which the input gates do not drive, sit on vss
Xgate vin bc3 bc2 bc1 bc0 sample boost vdd vss sample_gate
Xcoarse2a bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse2b bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse2c bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse2d bc3 vref sample cb2 vdd vss coarse_switch
Xcoarse1a bc2 vref sample cb1 vdd vss coarse_switch
Xcoarse1b bc2 vref sample cb1 vdd vss coarse_switch
Xcoarse0 bc1 vref sample cb0 vdd vss coarse_switch
Xterminator bc0 vref sample vss vdd vss coarse_switch
Xarray vtop vx vhold bc3 bc2 bc1 bc0 vss vss vss vss vss vss vss vss vss cap_array
Xreset vtop vhold vx vcm reset sample vdd vss reset_switch

* wires as in the core
Cwtop vtop vss 15f
Cwhold vhold vss 10f
Cw3 bc3 vss 5f
Cw2 bc2 vss 5f
Cw1 bc1 vss 5f
Cw0 bc0 vss 5f

.control
set num_threads=1
* Gear, as in the convert benches: trapezoidal integration with 2 ns steps lifted both
* failing samples of the unmended start, while Gear with 2 or 1 ns and trapezoidal with
* 0.25 ns steps lost them
option method=gear trtol=1
tran 2n 6.55u 0 2n

* lift of the gates above the input pin, boost rise + 60 ns to the sampling edge
let lift = v(xgate.gate) - v(vin)
meas tran lift_0 min lift from=560n to=1495n
meas tran lift_1 min lift from=5560n to=6495n
let lift_min_v = lift_0
if lift_1 < lift_min_v
  let lift_min_v = lift_1
end
echo "lift_min_v = $&lift_min_v"
.endc
.end
