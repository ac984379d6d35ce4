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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTOP
W=2.4
L=0.6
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vtop}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {long L, low leakage, 4.3 kOhm at ss 125 C} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MHOLD
W=0.905
L=0.6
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
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=reset}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {32/85 of MTOP, cancels injection} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MVX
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
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vx}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=sample}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {vx to vss in acquisition only: from cycle 17 the fine bits still fall and pull vx below vss} 840 40 0 0 0.2 0.2 {}
