v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset_switch} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vtop}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vhold}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vx}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -300 160 0 0 {name=p5 lab=reset}
C {ipin.sym} -300 280 0 0 {name=p8 lab=sample}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {vtop and vhold are joined for the whole reset, and only vhold is tied to vcm, so both plates are released from one potential} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MINVP
W=0.84
L=0.15
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l_minvp_d sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -20 0 0 0 {name=l_minvp_g sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 -30 0 0 {name=l_minvp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_minvp_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MINVN
W=0.42
L=0.15
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l_minvn_d sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 180 0 0 0 {name=l_minvn_g sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 30 0 0 {name=l_minvn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_minvn_b sig_type=std_logic lab=vss}
T {reset_b for the dummy and the PMOS} 0 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MLIMIT
W=0.42
L=0.15
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l_mlimit_d sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 180 300 0 0 {name=l_mlimit_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 330 0 0 {name=l_mlimit_s sig_type=std_logic lab=reset_limited}
C {lab_pin.sym} 220 300 0 0 {name=l_mlimit_b sig_type=std_logic lab=vss}
T {The PMOS gate rises only to vdd - Vth. With the input at vdd, vtop falls to -0.22 V after the sampling edge, and a gate at vdd held 2.02 V (gate-stress bench, tt)} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MEQN
W=4
L=0.5
nf=2
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 0 {name=l_meqn_d sig_type=std_logic lab=vhold}
C {lab_pin.sym} 480 0 0 0 {name=l_meqn_g sig_type=std_logic lab=reset}
C {lab_pin.sym} 520 30 0 0 {name=l_meqn_s sig_type=std_logic lab=vtop}
C {lab_pin.sym} 520 0 0 0 {name=l_meqn_b sig_type=std_logic lab=vss}
T {at most 1.8 kOhm at ss_cold within 50 mV of vcm. L = 0.5 for leakage at ff_hot} 520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MEQP
W=2
L=0.5
nf=2
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l_meqp_d sig_type=std_logic lab=vhold}
C {lab_pin.sym} 880 0 0 0 {name=l_meqp_g sig_type=std_logic lab=reset_limited}
C {lab_pin.sym} 920 -30 0 0 {name=l_meqp_s sig_type=std_logic lab=vtop}
C {lab_pin.sym} 920 0 0 0 {name=l_meqp_b sig_type=std_logic lab=vdd}
T {conducts above about 1 V, where the NMOS has no drive, after a charge step} 920 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MHOLD
W=2
L=0.5
nf=2
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 0 {name=l_mhold_d sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1280 0 0 0 {name=l_mhold_g sig_type=std_logic lab=reset}
C {lab_pin.sym} 1320 30 0 0 {name=l_mhold_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 0 0 0 {name=l_mhold_b sig_type=std_logic lab=vss}
T {ties the pair to vcm, 3.6 kOhm at ss_cold in series with the divider} 1320 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MDUMMY
W=1.22
L=1
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 0 {name=l_mdummy_d sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1680 0 0 0 {name=l_mdummy_g sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1720 30 0 0 {name=l_mdummy_s sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1720 0 0 0 {name=l_mdummy_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MBALANCE
W=3
L=0.15
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l_mbalance_d sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1980 0 0 0 {name=l_mbalance_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 30 0 0 {name=l_mbalance_s sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2020 0 0 0 {name=l_mbalance_b sig_type=std_logic lab=vss}
T {Leakage match, always off. vhold carries more n+ diffusion per pF than vtop, and at ff_hot vtop - vhold drifted by 0.31 LSB over the fine search. The gate, the tie and the dummy put vhold on their smaller diffusions, and this diffusion on vtop evens the rest (leakage bench)} 2020 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MVX
W=0.42
L=0.5
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -30 0 0 {name=l_mvx_d sig_type=std_logic lab=vx}
C {lab_pin.sym} 2580 0 0 0 {name=l_mvx_g sig_type=std_logic lab=sample}
C {lab_pin.sym} 2620 30 0 0 {name=l_mvx_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l_mvx_b sig_type=std_logic lab=vss}
T {vx to vss in acquisition only: from cycle 17 the fine bits still fall and pull vx below vss} 2620 40 0 0 0.2 0.2 {}
T {Half of the gate's and the tie's channel charge lands on vhold, about 0.9 pF, against half of the gate's on vtop, about 1.9 pF with the preamp's gates. The dummy takes the excess back, so both plates step alike at release} 1700 140 0 0 0.2 0.2 {}
