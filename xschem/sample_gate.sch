v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_gate} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 40 0 0 {name=p2 lab=bot3}
C {iopin.sym} -300 80 0 0 {name=p3 lab=bot2}
C {iopin.sym} -300 120 0 0 {name=p4 lab=bot1}
C {iopin.sym} -300 160 0 0 {name=p5 lab=bot0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=sample}
C {ipin.sym} -300 240 0 0 {name=p7 lab=boost}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPs1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sample}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNs1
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
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=sample}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=MPs2
W=0.42
L=1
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
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {long L, sets delay} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNs2
W=0.42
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
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {gates open 2 to 6 ns after sample falls} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CDs model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {holds the slow node against kickback} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=MPsa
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=s_a}
C {lab_pin.sym} 2020 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {minimum, keeps Miller off the slow node} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNsa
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
C {lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=s_a}
C {lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {minimum inverter} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 200 0 0 {name=MPsb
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l28 sig_type=std_logic lab=s_a}
C {lab_pin.sym} 420 230 0 0 {name=l29 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 420 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {minimum inverter} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNsb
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
C {lab_pin.sym} 820 170 0 0 {name=l31 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 780 200 0 0 {name=l32 sig_type=std_logic lab=s_a}
C {lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {minimum inverter} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 200 0 0 {name=MPs3
W=1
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
C {lab_pin.sym} 1220 170 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l36 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 1220 230 0 0 {name=l37 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1220 200 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {light load: s4 and MGO} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNs3
W=0.5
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
C {lab_pin.sym} 1620 170 0 0 {name=l39 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1580 200 0 0 {name=l40 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 1620 230 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {light load} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 200 0 0 {name=MPs4
W=1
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
C {lab_pin.sym} 2020 170 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l44 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2020 230 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 200 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {light load} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNs4
W=0.5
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
C {lab_pin.sym} 20 370 0 0 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 400 0 0 {name=l48 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {light load} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 400 0 0 {name=MPb1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l52 sig_type=std_logic lab=boost}
C {lab_pin.sym} 420 430 0 0 {name=l53 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 420 400 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {minimum inverter} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNb1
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
C {lab_pin.sym} 820 370 0 0 {name=l55 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 780 400 0 0 {name=l56 sig_type=std_logic lab=boost}
C {lab_pin.sym} 820 430 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {minimum inverter} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 400 0 0 {name=MPb2
W=0.42
L=1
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
C {lab_pin.sym} 1220 370 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l60 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1220 430 0 0 {name=l61 sig_type=std_logic lab=bdly}
C {lab_pin.sym} 1220 400 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {long L, sets delay} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNb2
W=0.42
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
C {lab_pin.sym} 1620 370 0 0 {name=l63 sig_type=std_logic lab=bdly}
C {lab_pin.sym} 1580 400 0 0 {name=l64 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1620 430 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l66 sig_type=std_logic lab=vss}
T {matched to sample chain} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CDb model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l67 sig_type=std_logic lab=bdly}
C {lab_pin.sym} 2000 430 0 0 {name=l68 sig_type=std_logic lab=vss}
T {holds the slow node against kickback} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MPba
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l70 sig_type=std_logic lab=bdly}
C {lab_pin.sym} 20 630 0 0 {name=l71 sig_type=std_logic lab=b_a}
C {lab_pin.sym} 20 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {minimum, keeps Miller off the slow node} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNba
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
C {lab_pin.sym} 420 570 0 0 {name=l73 sig_type=std_logic lab=b_a}
C {lab_pin.sym} 380 600 0 0 {name=l74 sig_type=std_logic lab=bdly}
C {lab_pin.sym} 420 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {minimum inverter} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 600 0 0 {name=MPbb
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l78 sig_type=std_logic lab=b_a}
C {lab_pin.sym} 820 630 0 0 {name=l79 sig_type=std_logic lab=b_b}
C {lab_pin.sym} 820 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {minimum inverter} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNbb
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
C {lab_pin.sym} 1220 570 0 0 {name=l81 sig_type=std_logic lab=b_b}
C {lab_pin.sym} 1180 600 0 0 {name=l82 sig_type=std_logic lab=b_a}
C {lab_pin.sym} 1220 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {minimum inverter} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 600 0 0 {name=MPb3
W=2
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
C {lab_pin.sym} 1620 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l86 sig_type=std_logic lab=b_b}
C {lab_pin.sym} 1620 630 0 0 {name=l87 sig_type=std_logic lab=bst_b}
C {lab_pin.sym} 1620 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {drives the PMOS gates} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNb3
W=1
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
C {lab_pin.sym} 2020 570 0 0 {name=l89 sig_type=std_logic lab=bst_b}
C {lab_pin.sym} 1980 600 0 0 {name=l90 sig_type=std_logic lab=b_b}
C {lab_pin.sym} 2020 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {drives the PMOS gates} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MPb4
W=1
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
C {lab_pin.sym} 20 770 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l94 sig_type=std_logic lab=bst_b}
C {lab_pin.sym} 20 830 0 0 {name=l95 sig_type=std_logic lab=bst}
C {lab_pin.sym} 20 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {light load} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNb4
W=0.5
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
C {lab_pin.sym} 420 770 0 0 {name=l97 sig_type=std_logic lab=bst}
C {lab_pin.sym} 380 800 0 0 {name=l98 sig_type=std_logic lab=bst_b}
C {lab_pin.sym} 420 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {light load} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l101 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 800 830 0 0 {name=l102 sig_type=std_logic lab=cbot}
T {gives the gates about 0.87 vdd in cycle 0, then lifts them by vin} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 800 0 0 {name=MCH
W=1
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
C {lab_pin.sym} 1220 770 0 0 {name=l103 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1180 800 0 0 {name=l104 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 1220 830 0 0 {name=l105 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 1220 800 0 0 {name=l106 sig_type=std_logic lab=ctop}
T {recharge, well on ctop. hvt: a standard-Vt device leaked 30 nA from the lifted ctop at ff_hot and took 0.4 V of lift over an acquisition at vin = vdd} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MTG
W=2
L=0.15
nf=1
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
C {lab_pin.sym} 1620 770 0 0 {name=l107 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 1580 800 0 0 {name=l108 sig_type=std_logic lab=zgate}
C {lab_pin.sym} 1620 830 0 0 {name=l109 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1620 800 0 0 {name=l110 sig_type=std_logic lab=ctop}
T {gate load is four NMOS} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MTGO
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 770 0 0 {name=l111 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 1980 800 0 0 {name=l112 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2020 830 0 0 {name=l113 sig_type=std_logic lab=zgate}
C {lab_pin.sym} 2020 800 0 0 {name=l114 sig_type=std_logic lab=ctop}
T {minimum, turns MTG off} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MTGI
W=1
L=0.15
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l115 sig_type=std_logic lab=zgate}
C {lab_pin.sym} -20 1000 0 0 {name=l116 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 1030 0 0 {name=l117 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 20 1000 0 0 {name=l118 sig_type=std_logic lab=vss}
T {lvt, high in cycle 0 only, while cbot sits on vss} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MTH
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 0 {name=l119 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 380 1000 0 0 {name=l120 sig_type=std_logic lab=zhold}
C {lab_pin.sym} 420 1030 0 0 {name=l121 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 420 1000 0 0 {name=l122 sig_type=std_logic lab=ctop}
T {minimum, light load} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MTHO
W=0.42
L=1
nf=1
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
C {lab_pin.sym} 820 970 0 0 {name=l123 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 780 1000 0 0 {name=l124 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 820 1030 0 0 {name=l125 sig_type=std_logic lab=zhold}
C {lab_pin.sym} 820 1000 0 0 {name=l126 sig_type=std_logic lab=ctop}
T {L = 1: weak, so MTHI on its limited gate wins at the lift} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MTHI
W=2
L=0.15
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 0 {name=l127 sig_type=std_logic lab=zhold}
C {lab_pin.sym} 1180 1000 0 0 {name=l128 sig_type=std_logic lab=bst_l}
C {lab_pin.sym} 1220 1030 0 0 {name=l129 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 1220 1000 0 0 {name=l130 sig_type=std_logic lab=vss}
T {lvt, W = 2: overcomes MTHO on bst_l} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MIN
W=1
L=0.15
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 970 0 0 {name=l131 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1580 1000 0 0 {name=l132 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 1620 1030 0 0 {name=l133 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 1620 1000 0 0 {name=l134 sig_type=std_logic lab=vss}
T {lvt, cbot to vin in 10 ns} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1000 0 0 {name=MBOT
W=1
L=0.15
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 970 0 0 {name=l135 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 1980 1000 0 0 {name=l136 sig_type=std_logic lab=bstb_l}
C {lab_pin.sym} 2020 1030 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l138 sig_type=std_logic lab=vss}
T {lvt, gate limited to vdd - Vth} 2040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MGC
W=1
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
C {lab_pin.sym} 20 1170 0 0 {name=l139 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 1200 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l141 sig_type=std_logic lab=gmid}
C {lab_pin.sym} 20 1200 0 0 {name=l142 sig_type=std_logic lab=vss}
T {cascode, limits Vgd} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MGO
W=0.5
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
C {lab_pin.sym} 420 1170 0 0 {name=l143 sig_type=std_logic lab=gmid}
C {lab_pin.sym} 380 1200 0 0 {name=l144 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 420 1230 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l146 sig_type=std_logic lab=vss}
T {W = 0.5: its turn-off charge pulled the gates 0.15 V below vss at W = 1} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MHC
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
C {lab_pin.sym} 820 1170 0 0 {name=l147 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 780 1200 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1230 0 0 {name=l149 sig_type=std_logic lab=hmid}
C {lab_pin.sym} 820 1200 0 0 {name=l150 sig_type=std_logic lab=vss}
T {cascode, limits Vgd} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MHO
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
C {lab_pin.sym} 1220 1170 0 0 {name=l151 sig_type=std_logic lab=hmid}
C {lab_pin.sym} 1180 1200 0 0 {name=l152 sig_type=std_logic lab=bst_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l154 sig_type=std_logic lab=vss}
T {minimum} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MNbot3
W=1.68
L=0.15
nf=4
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 1170 0 0 {name=l155 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1580 1200 0 0 {name=l156 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1620 1230 0 0 {name=l157 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1620 1200 0 0 {name=l158 sig_type=std_logic lab=vss}
T {32u, 4 fingers of the 8u gate} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPbot3
W=1.68
L=0.15
nf=4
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
C {lab_pin.sym} 2020 1170 0 0 {name=l159 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1980 1200 0 0 {name=l160 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2020 1230 0 0 {name=l161 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 2020 1200 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {same fingers as NMOS} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MNbot2
W=0.84
L=0.15
nf=2
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l163 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 1400 0 0 {name=l164 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 1430 0 0 {name=l165 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 20 1400 0 0 {name=l166 sig_type=std_logic lab=vss}
T {16u, 2 fingers of the 8u gate} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MPbot2
W=0.84
L=0.15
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
C {lab_pin.sym} 420 1370 0 0 {name=l167 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 1400 0 0 {name=l168 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 1430 0 0 {name=l169 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 420 1400 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {same fingers as NMOS} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=MNbot1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 1370 0 0 {name=l171 sig_type=std_logic lab=vin}
C {lab_pin.sym} 780 1400 0 0 {name=l172 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 1430 0 0 {name=l173 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 820 1400 0 0 {name=l174 sig_type=std_logic lab=vss}
T {8u, one finger} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MPbot1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 0 {name=l175 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1180 1400 0 0 {name=l176 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 1430 0 0 {name=l177 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 1220 1400 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {same fingers as NMOS} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1400 0 0 {name=MNbot0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 1370 0 0 {name=l179 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1580 1400 0 0 {name=l180 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1620 1430 0 0 {name=l181 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 1620 1400 0 0 {name=l182 sig_type=std_logic lab=vss}
T {8u, one finger} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MPbot0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 1370 0 0 {name=l183 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1980 1400 0 0 {name=l184 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2020 1430 0 0 {name=l185 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 2020 1400 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {same fingers as NMOS} 2040 1440 0 0 0.2 0.2 {}
T {logic PMOS are hvt: an off pfet_01v8 of L = 0.15 leaks 0.15 to 0.4 uA at ff, 125 C, which power-down cannot afford} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MTGF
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
C {lab_pin.sym} 2420 970 0 0 {name=l187 sig_type=std_logic lab=zgate}
C {lab_pin.sym} 2380 1000 0 0 {name=l188 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2420 1030 0 0 {name=l189 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 2420 1000 0 0 {name=l190 sig_type=std_logic lab=vss}
T {minimum, gate on the boosted node: keeps zgate on cbot once cbot passes vdd - Vth} 2440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MTHF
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
C {lab_pin.sym} 2420 1170 0 0 {name=l191 sig_type=std_logic lab=zhold}
C {lab_pin.sym} 2380 1200 0 0 {name=l192 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 2420 1230 0 0 {name=l193 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 2420 1200 0 0 {name=l194 sig_type=std_logic lab=vss}
T {minimum, as MTGF for zhold} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 200 0 0 {name=MPL
W=1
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
C {lab_pin.sym} 2420 170 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l211 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 2420 230 0 0 {name=l212 sig_type=std_logic lab=en_hi}
C {lab_pin.sym} 2420 200 0 0 {name=l213 sig_type=std_logic lab=vdd}
T {PMOS-gate driver, pull-up} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNL
W=1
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
C {lab_pin.sym} 2420 370 0 0 {name=l214 sig_type=std_logic lab=en_hi}
C {lab_pin.sym} 2380 400 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 430 0 0 {name=l216 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2420 400 0 0 {name=l217 sig_type=std_logic lab=vss}
T {follower: en_b settles at vdd - Vth (1.02 V ss_cold, 1.33 V tt, 1.67 V ff_hot), so an input 0.3 V below vss puts at most 1.70 V on the PMOS oxide at tt (2.02 V at ff_hot)} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MNLD
W=0.5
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
C {lab_pin.sym} 2420 570 0 0 {name=l218 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2380 600 0 0 {name=l219 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 2420 630 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l221 sig_type=std_logic lab=vss}
T {PMOS-gate driver, pull-down} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MCP
W=1
L=0.15
nf=1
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
C {lab_pin.sym} 2820 -30 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l301 sig_type=std_logic lab=pre_off}
C {lab_pin.sym} 2820 30 0 0 {name=l302 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2820 0 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {precharge off from sample rising until en falls, so cycle 0 takes its gate level from CB by sharing. It turns on as the gate discharge starts} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 400 0 0 {name=MNPB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 370 0 0 {name=l308 sig_type=std_logic lab=bst}
C {lab_pin.sym} 2780 400 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 430 0 0 {name=l310 sig_type=std_logic lab=bst_l}
C {lab_pin.sym} 2820 400 0 0 {name=l311 sig_type=std_logic lab=vss}
T {lvt pass: bst_l reaches 0.81 V at ss_cold before cbot moves (0.67 to 0.70 V with a standard device, which lost MTHI to MTHO in 2 of 20 mismatch samples at ss_cold); cbot then carries it up by coupling, 1.26 V at vin = 0.6 V} 2840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MNPBB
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
C {lab_pin.sym} 2820 570 0 0 {name=l312 sig_type=std_logic lab=bst_b}
C {lab_pin.sym} 2780 600 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 630 0 0 {name=l314 sig_type=std_logic lab=bstb_l}
C {lab_pin.sym} 2820 600 0 0 {name=l315 sig_type=std_logic lab=vss}
T {pass, bstb_l high at vdd - Vth} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 0 0 0 {name=MPST1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3220 -30 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l321 sig_type=std_logic lab=bst}
C {lab_pin.sym} 3220 30 0 0 {name=l322 sig_type=std_logic lab=start_mid}
C {lab_pin.sym} 3220 0 0 0 {name=l323 sig_type=std_logic lab=vdd}
T {start = nor(en_n, bst)} 3240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 200 0 0 {name=MPST2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3220 170 0 0 {name=l324 sig_type=std_logic lab=start_mid}
C {lab_pin.sym} 3180 200 0 0 {name=l325 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 3220 230 0 0 {name=l326 sig_type=std_logic lab=start}
C {lab_pin.sym} 3220 200 0 0 {name=l327 sig_type=std_logic lab=vdd}
T {minimum} 3240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MNST1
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
C {lab_pin.sym} 3220 370 0 0 {name=l328 sig_type=std_logic lab=start}
C {lab_pin.sym} 3180 400 0 0 {name=l329 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 3220 430 0 0 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 400 0 0 {name=l331 sig_type=std_logic lab=vss}
T {minimum} 3240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MNST2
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
C {lab_pin.sym} 3220 570 0 0 {name=l332 sig_type=std_logic lab=start}
C {lab_pin.sym} 3180 600 0 0 {name=l333 sig_type=std_logic lab=bst}
C {lab_pin.sym} 3220 630 0 0 {name=l334 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 600 0 0 {name=l335 sig_type=std_logic lab=vss}
T {minimum} 3240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 0 0 0 {name=MPPO1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3620 -30 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l341 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 3620 30 0 0 {name=l342 sig_type=std_logic lab=pre_off}
C {lab_pin.sym} 3620 0 0 0 {name=l343 sig_type=std_logic lab=vdd}
T {pre_off = nand(s_n, en_n)} 3640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 200 0 0 {name=MPPO2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3620 170 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 200 0 0 {name=l345 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 3620 230 0 0 {name=l346 sig_type=std_logic lab=pre_off}
C {lab_pin.sym} 3620 200 0 0 {name=l347 sig_type=std_logic lab=vdd}
T {minimum} 3640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MNPO1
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
C {lab_pin.sym} 3620 370 0 0 {name=l348 sig_type=std_logic lab=pre_off}
C {lab_pin.sym} 3580 400 0 0 {name=l349 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 3620 430 0 0 {name=l350 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 3620 400 0 0 {name=l351 sig_type=std_logic lab=vss}
T {minimum} 3640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MNPO2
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
C {lab_pin.sym} 3620 570 0 0 {name=l352 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 3580 600 0 0 {name=l353 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 3620 630 0 0 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 600 0 0 {name=l355 sig_type=std_logic lab=vss}
T {minimum} 3640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=CS model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l360 sig_type=std_logic lab=gate}
C {lab_pin.sym} 4000 30 0 0 {name=l361 sig_type=std_logic lab=cbot}
T {sets the cycle-0 gate level: CB shares with the gates and CS to 0.87 vdd; on cbot, so the lift keeps its charge} 4040 40 0 0 0.2 0.2 {}
