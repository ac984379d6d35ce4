* Donresi input gate on-resistance over the input range

* sources with their real impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
Vinsrc vin_src 0 0
Rin vin_src vin 1k

* bottoms held 20 mV off vin, one ammeter per group
Vbot bot_src 0 0.02
Vm3 bot_src bot3 0
Vm2 bot_src bot2 0
Vm1 bot_src bot1 0
Vm0 bot_src bot0 0

* acquisition, boost from the second cycle
Vsample sample_src 0 PULSE(0 {vdd} 20n 2n 2n 10u 20u)
Vboost boost_src 0 PULSE(0 {vdd} 270n 2n 2n 10u 20u)
Xbsample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
Xbboost boost_src vss vss vdd vdd boost sky130_fd_sc_hd__buf_2

Xgate vin bot3 bot2 bot1 bot0 sample boost vdd vss sample_gate

.control
set num_threads=1

* tight tolerances, the drop is only tens of millivolts
option reltol=1e-5 vntol=1e-8 abstol=1e-14
let worst = 0
let best = 1e9
let spread8 = 0
foreach level 000 010 020 030 040 050 060 070 080 090 100 110 120
  let vlevel = $level/100
  let vb = vlevel + 0.02
  if vlevel > 0
    let vb = vlevel - 0.02
  end
  alter vinsrc = vlevel
  alter vbot = vb
  tran 0.5n 600n

  * resistance of the parallel groups, the 64u equivalent
  meas tran vi find v(vin) at=580n
  meas tran v3 find v(bot3) at=580n
  meas tran i3 find i(vm3) at=580n
  meas tran i2 find i(vm2) at=580n
  meas tran i1 find i(vm1) at=580n
  meas tran i0 find i(vm0) at=580n
  let ron = abs((vi - v3)/(i3 + i2 + i1 + i0))/1000
  * time constants of the 32u and 8u groups should agree
  let tau3 = abs((vi - v3)/i3)*32
  let tau0 = abs((vi - v3)/i0)*8
  let mismatch = abs(tau3/tau0 - 1)*100
  if mismatch > spread8
    let spread8 = mismatch
  end
  if ron > worst
    let worst = ron
  end
  if ron < best
    let best = ron
  end
  echo "ron_kohm_v$level = $&ron"
  destroy all
end
let swing = worst - best
echo "ron_kohm_max = $&worst"
echo "ron_kohm_min = $&best"
echo "ron_kohm_swing = $&swing"
echo "group_mismatch_pct = $&spread8"
.endc

.end
