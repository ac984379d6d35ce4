v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.4 uA at tt, current set by R1 from the supply, so no start-up is needed. Diode W = 1.2 against the preamp's four 4/1 tail units: 18 uA of tail at tt} -120 -120 0 0 0.2 0.2 {}
T {long L for mirror matching against the preamp tail} -120 -95 0 0 0.2 0.2 {}
T {long L, low leakage in power-down} -120 660 0 0 0.2 0.2 {}
T {logic PMOS at L = 0.35: at L = 0.15 an off pfet_01v8 leaks 0.22 uA/um at ff, 125 C} 560 -120 0 0 0.2 0.2 {}
T {vcm = vdd/3 for both channels, Thevenin 34 kOhm at tt and 37 kOhm at ss_cold, about 12 uA while enabled. With the preamp turning on in cycle 1 its kick has settled through this source by the sampling edge} 1700 -120 0 0 0.2 0.2 {}
T {no decoupling on vcm: it only sets the common level of vtop and vhold, which the reset switch equalises} 1700 -95 0 0 0.2 0.2 {}
T {pd inverter and NAND: the divider is on only while vcm_en is high and pd is low} 560 -95 0 0 0.2 0.2 {}
T {pull-up holds ibias at vdd in power-down, so the preamp tail is off} 260 60 0 0 0.2 0.2 {}
T {vref decoupling, 7 x 30 x 30 um MIM, 12.7 pF nominal, 11.3 pF at cap low, about 6700 um2} 2700 200 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vref}
C {opin.sym} -500 -350 0 0 {name=p2 lab=vcm}
C {opin.sym} -500 -300 0 0 {name=p3 lab=ibias}
C {ipin.sym} -600 -250 0 0 {name=p4 lab=vcm_en}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=pd}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=1.2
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 330 0 1 {name=l6 sig_type=std_logic lab=return}
C {lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M2
W=1
L=0.5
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
C {lab_pin.sym} 20 570 0 1 {name=l8 sig_type=std_logic lab=return}
C {lab_pin.sym} -20 600 0 0 {name=l9 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 630 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3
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
C {lab_pin.sym} 320 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 30 0 1 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4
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
C {lab_pin.sym} 620 -30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 30 0 1 {name=l18 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5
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
C {lab_pin.sym} 620 270 0 1 {name=l20 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 580 300 0 0 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 330 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6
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
C {lab_pin.sym} 920 -30 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l25 sig_type=std_logic lab=vcm_en}
C {lab_pin.sym} 920 30 0 1 {name=l26 sig_type=std_logic lab=onb}
C {lab_pin.sym} 920 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7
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
C {lab_pin.sym} 1220 -30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 30 0 1 {name=l30 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1220 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8
W=1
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
C {lab_pin.sym} 920 270 0 1 {name=l32 sig_type=std_logic lab=onb}
C {lab_pin.sym} 880 300 0 0 {name=l33 sig_type=std_logic lab=vcm_en}
C {lab_pin.sym} 920 330 0 1 {name=l34 sig_type=std_logic lab=stack}
C {lab_pin.sym} 920 300 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M9
W=1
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
C {lab_pin.sym} 1220 270 0 1 {name=l36 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1180 300 0 0 {name=l37 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 330 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M10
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
C {lab_pin.sym} 1520 -30 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l41 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1520 30 0 1 {name=l42 sig_type=std_logic lab=on}
C {lab_pin.sym} 1520 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M11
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
C {lab_pin.sym} 1520 270 0 1 {name=l44 sig_type=std_logic lab=on}
C {lab_pin.sym} 1480 300 0 0 {name=l45 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1520 330 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M12
W=4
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
C {lab_pin.sym} 1820 -30 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l49 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1820 30 0 1 {name=l50 sig_type=std_logic lab=upper}
C {lab_pin.sym} 1820 0 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R2
W=1
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 270 0 1 {name=l52 sig_type=std_logic lab=upper}
C {lab_pin.sym} 1800 330 0 1 {name=l53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1780 300 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R3
W=1
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 570 0 1 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1800 630 0 1 {name=l56 sig_type=std_logic lab=lower}
C {lab_pin.sym} 1780 600 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M13
W=1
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
C {lab_pin.sym} 1820 870 0 1 {name=l58 sig_type=std_logic lab=lower}
C {lab_pin.sym} 1780 900 0 0 {name=l59 sig_type=std_logic lab=on}
C {lab_pin.sym} 1820 930 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 300 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 270 0 1 {name=l66 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2700 330 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 300 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 270 0 1 {name=l68 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2900 330 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 300 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 270 0 1 {name=l70 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3100 330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 300 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 270 0 1 {name=l72 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3300 330 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 300 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 270 0 1 {name=l74 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3500 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 300 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 270 0 1 {name=l76 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3700 330 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 300 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 270 0 1 {name=l78 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3900 330 0 1 {name=l79 sig_type=std_logic lab=vss}
