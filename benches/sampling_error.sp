* Donresi sampling error, near-Nyquist sine through 1 kOhm

* phase is the sine's phase in degrees at 1750 ns, where sample and reset start to fall at
* their sources. 98974.6 Hz is the coherent frequency of a 4096-point record at 200 kS/s.
.param ta=500n tsmp=1750n freq=98974.6 amplitude=0.6 phase=0
.param shift={phase - 360*freq*tsmp}

* sources with their real impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefsrc vref_src 0 {vref}
Rref vref_src vref 100
Vinsrc vin_sine 0 SIN(0.6 {amplitude} {freq} 0 0 {shift})
Rin vin_src vin 1k

* a step for the readout's gain, idle in the sine run
Vstep vin_src vin_sine PULSE(0 0 10u 0.2n 0.2n 1u 10u)

* the source's slope in V/us, read at the sampling instant
Vslope slope 0 SIN(0 {2*3.141592653589793*freq*amplitude*1e-6} {freq} 0 0 {shift+90})

* controls as the logic drives them, cycles 0-4 acquire, as in the settling bench
Vsample sample_src 0 PULSE(0 {vdd} {ta} 2n 2n 1248n 10u)
Vboost boost_src 0 PULSE(0 {vdd} {ta+250n} 2n 2n 998n 10u)
Vreset reset_src 0 PULSE(0 {vdd} 0 2n 2n {ta+1248n} 10u)
Vvcmen vcm_en_src 0 PULSE(0 {vdd} 0 2n 2n {ta+1248n} 10u)
Vpreamp preamp_src 0 PULSE(0 {vdd} {ta+250n} 2n 2n 10u 20u)
Vcb2 cb2_src 0 PULSE(0 {vdd} {ta+500n} 2n 2n 10u 20u)
Vpd pd_src 0 0
Xbsample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
Xbboost boost_src vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
Xbreset reset_src vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xbvcmen vcm_en_src vss vss vdd vdd vcm_en sky130_fd_sc_hd__buf_2
Xbpreamp preamp_src vss vss vdd vdd preamp_en sky130_fd_sc_hd__buf_2
Xbcb2 cb2_src vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_2
Xbpd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* sampling path with its neighbours, as in the settling bench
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

.save v(vdd) v(reset) v(reset_src) v(xgate.en_b) v(xcoarse1a.enable) v(vin_src) v(slope)
+ v(vtop) v(vhold) v(bc3) v(bc2) v(bc1) v(bc0)

.control
set num_threads=1

* tight tolerances, the error is tens of microvolts
option reltol=1e-5 vntol=1e-8 abstol=1e-14

* The top plate's charge, which the conversion works on, is fixed when the reset switch
* opens, because nothing else conducts to vtop. So the ideal sample is the source at the
* instant reset falls through vdd/2 at the switch, where its device is already off.
*
* The held charge is read 1 ns before the coarse switches drive the plates, when the input
* gates are off and vtop and vhold sit near vcm as they do at the last decisions. There
* vtop - vhold follows the floating plates with a gain of its own, so the sample is
* plates - (vtop - vhold) / gain. We read it against the same level held still, so every
* kick and offset that the sine's motion does not change drops out, and take the gain from
* a 4 mV step on that level just after the release. Read later, with the plates driven and
* the preamp overloaded, the readout did not cancel the signal's shift of vcm and read
* 0.06 LSB more at 1.12 V and tt (scratch runs, not kept).
tran 0.1n 1850n
let half = v(vdd)[0]/2
let held = v(vtop) - v(vhold)
let plates = (32*v(bc3) + 16*v(bc2) + 8*v(bc1) + 8*v(bc0))/64
meas tran edge when v(reset_src)=$&half fall=last
meas tran released when v(reset)=$&half fall=last
meas tran opened when v(xgate.en_b)=0.05 rise=last
meas tran driven when v(xcoarse1a.enable)=$&half rise=last
meas tran level find v(vin_src) at=$&released
meas tran slope find v(slope) at=$&released
let quiet = driven - 1e-9
meas tran held_quiet find held at=$&quiet
meas tran plates_quiet find plates at=$&quiet
let sample_ns = 1e9*(released - edge)
let open_ns = 1e9*(opened - released)
let window_ns = 1e9*(quiet - opened)
echo "sample_ns = $&sample_ns"
echo "open_ns = $&open_ns"
echo "window_ns = $&window_ns"
echo "level_v = $&level"
echo "slope_v_us = $&slope"
let step_at = released + 0.3e-9
set level = "$&level"
set step_at = "$&step_at"
set quiet = "$&quiet"
set held_sine = "$&held_quiet"
set plates_sine = "$&plates_quiet"

* the level held still
alter @vinsrc[sin] = [ $level 0 ]
tran 0.1n 1850n
let held = v(vtop) - v(vhold)
let plates = (32*v(bc3) + 16*v(bc2) + 8*v(bc1) + 8*v(bc0))/64
meas tran held_quiet find held at=$quiet
meas tran plates_quiet find plates at=$quiet
set held_level = "$&held_quiet"
set plates_level = "$&plates_quiet"

* and with 4 mV added after the release
alter @vstep[pulse] = [ 0 4e-3 $step_at 0.2e-9 0.2e-9 1e-6 10e-6 ]
tran 0.1n 1850n
let held = v(vtop) - v(vhold)
let plates = (32*v(bc3) + 16*v(bc2) + 8*v(bc1) + 8*v(bc0))/64
meas tran held_quiet find held at=$quiet
meas tran plates_quiet find plates at=$quiet
let moved_mv = 1e3*(plates_quiet - $plates_level)
let gain = (held_quiet - $held_level)/(plates_quiet - $plates_level)
let error_lsb = (($plates_sine - $plates_level) - ($held_sine - $held_level)/gain)/1.171875e-3
echo "moved_mv = $&moved_mv"
echo "gain = $&gain"
echo "error_lsb = $&error_lsb"
.endc

.end
