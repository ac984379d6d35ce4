v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair 160/1.2: sigma(pair) = 10.89 mV*um * sqrt(2/192) = 1.11 mV. Over 100 to 240 um the converter's offset at ff_hot stays at 8.4 to 8.8 mV while the residue at vtop falls with the area} -120 -120 0 0 0.2 0.2 {}
T {own n-well on the common source} -120 -95 0 0 0.2 0.2 {}
T {39 kOhm loads, 9 uA a side at tt: output common mode 0.21 V (ss_cold) to 0.51 V (ff_hot), gain 3.1 to 4.0} -120 360 0 0 0.2 0.2 {}
T {tail: four 4/1 units on the bias diode (1.2/1 at 2.4 uA), 18 uA at tt} 0 -420 0 0 0.2 0.2 {}
T {series switch, no static current when en is low} 1200 -420 0 0 0.2 0.2 {}
T {minimum inverter for en} 1460 60 0 0 0.2 0.2 {}
T {100 fF each: limits the noise bandwidth} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 330 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 330 0 1 {name=l46 sig_type=std_logic lab=vss}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -350 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -300 0 0 {name=p3 lab=outp}
C {opin.sym} -500 -250 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=ibias}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=en}
C {iopin.sym} -600 -100 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -50 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=160
L=1.2
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2
W=160
L=1.2
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1
W=1
L=118
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 330 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R2
W=1
L=118
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 330 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l15 sig_type=std_logic lab=source}
C {lab_pin.sym} -20 -300 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -270 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l19 sig_type=std_logic lab=source}
C {lab_pin.sym} 280 -300 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -270 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M5
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l23 sig_type=std_logic lab=source}
C {lab_pin.sym} 580 -300 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -270 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M6
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l27 sig_type=std_logic lab=source}
C {lab_pin.sym} 880 -300 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 -270 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 -300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M7
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 -270 0 1 {name=l33 sig_type=std_logic lab=source}
C {lab_pin.sym} 1220 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M8
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 -270 0 1 {name=l37 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 -300 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M9
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l39 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1480 0 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l42 sig_type=std_logic lab=vss}
