v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {evaluate only while clk is low and compare is high} -40 -720 0 0 0.2 0.2 {}
T {small gate: clk inverter and NAND drive the tail and four reset devices} -40 -680 0 0 0.2 0.2 {}
T {tail 6/0.35, full current while evaluating} -120 -60 0 0 0.2 0.2 {}
T {cross-coupled pairs at four times the area of 3/0.35 and 1/0.15 with the same W/L, for matching} -120 960 0 0 0.2 0.2 {}
T {cmp drives one kit buffer} 2960 960 0 0 0.2 0.2 {}
T {PMOS pair for the preamp's 0.23 to 0.52 V output, 24/1: sigma = 5.856 mV*um * sqrt(2/24) = 1.7 mV, 0.33 to 0.60 mV at vtop after the preamp} -120 180 0 0 0.2 0.2 {}
T {every node resets low} 560 180 0 0 0.2 0.2 {}
T {every PMOS at L >= 0.35 to keep power-down leakage down at ff, 125 C} -40 -760 0 0 0.2 0.2 {}
T {strong PMOS, weak NMOS: the trip point sits above the latch's common-mode bump} 1160 480 0 0 0.2 0.2 {}
T {NAND set-reset latch holds cmp while clk is high} 1760 480 0 0 0.2 0.2 {}
T {dummy load on q, matches cmp's inverter on qb} 3260 480 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -350 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -300 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -250 0 0 {name=p4 lab=compare}
C {opin.sym} -500 -200 0 0 {name=p5 lab=cmp}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1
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
C {lab_pin.sym} 20 -630 0 1 {name=lM1s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=lM1g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -570 0 1 {name=lM1d sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 -600 0 1 {name=lM1b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2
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
C {lab_pin.sym} 20 -330 0 1 {name=lM2s sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -300 0 0 {name=lM2g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -270 0 1 {name=lM2d sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=lM2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M3
W=2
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
C {lab_pin.sym} 320 -630 0 1 {name=lM3s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=lM3g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 -570 0 1 {name=lM3d sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 -600 0 1 {name=lM3b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M4
W=2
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
C {lab_pin.sym} 620 -630 0 1 {name=lM4s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=lM4g sig_type=std_logic lab=compare}
C {lab_pin.sym} 620 -570 0 1 {name=lM4d sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -600 0 1 {name=lM4b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M5
W=2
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
C {lab_pin.sym} 320 -330 0 1 {name=lM5s sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 -300 0 0 {name=lM5g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 -270 0 1 {name=lM5d sig_type=std_logic lab=stack}
C {lab_pin.sym} 320 -300 0 1 {name=lM5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M6
W=2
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
C {lab_pin.sym} 620 -330 0 1 {name=lM6s sig_type=std_logic lab=stack}
C {lab_pin.sym} 580 -300 0 0 {name=lM6g sig_type=std_logic lab=compare}
C {lab_pin.sym} 620 -270 0 1 {name=lM6d sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=lM6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M7
W=6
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
C {lab_pin.sym} 20 -30 0 1 {name=lM7s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lM7g sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=lM7d sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=lM7b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M8
W=24
L=1
nf=8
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
C {lab_pin.sym} 20 270 0 1 {name=lM8s sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=lM8g sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 330 0 1 {name=lM8d sig_type=std_logic lab=first}
C {lab_pin.sym} 20 300 0 1 {name=lM8b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M9
W=24
L=1
nf=8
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
C {lab_pin.sym} 320 270 0 1 {name=lM9s sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 300 0 0 {name=lM9g sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 330 0 1 {name=lM9d sig_type=std_logic lab=second}
C {lab_pin.sym} 320 300 0 1 {name=lM9b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M10
W=6
L=0.7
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
C {lab_pin.sym} 20 570 0 1 {name=lM10s sig_type=std_logic lab=first}
C {lab_pin.sym} -20 600 0 0 {name=lM10g sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 630 0 1 {name=lM10d sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 600 0 1 {name=lM10b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M11
W=6
L=0.7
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
C {lab_pin.sym} 320 570 0 1 {name=lM11s sig_type=std_logic lab=second}
C {lab_pin.sym} 280 600 0 0 {name=lM11g sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 630 0 1 {name=lM11d sig_type=std_logic lab=dp}
C {lab_pin.sym} 320 600 0 1 {name=lM11b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M12
W=2
L=0.3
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
C {lab_pin.sym} 20 870 0 1 {name=lM12s sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 900 0 0 {name=lM12g sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 930 0 1 {name=lM12d sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=lM12b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M13
W=2
L=0.3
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
C {lab_pin.sym} 320 870 0 1 {name=lM13s sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 900 0 0 {name=lM13g sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 930 0 1 {name=lM13d sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=lM13b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M14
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
C {lab_pin.sym} 620 270 0 1 {name=lM14s sig_type=std_logic lab=first}
C {lab_pin.sym} 580 300 0 0 {name=lM14g sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 330 0 1 {name=lM14d sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=lM14b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M15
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
C {lab_pin.sym} 920 270 0 1 {name=lM15s sig_type=std_logic lab=second}
C {lab_pin.sym} 880 300 0 0 {name=lM15g sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 330 0 1 {name=lM15d sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=lM15b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M16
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
C {lab_pin.sym} 620 870 0 1 {name=lM16s sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 900 0 0 {name=lM16g sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 930 0 1 {name=lM16d sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=lM16b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M17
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
C {lab_pin.sym} 920 870 0 1 {name=lM17s sig_type=std_logic lab=dp}
C {lab_pin.sym} 880 900 0 0 {name=lM17g sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 930 0 1 {name=lM17d sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=lM17b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M18
W=2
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
C {lab_pin.sym} 1220 570 0 1 {name=lM18s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=lM18g sig_type=std_logic lab=dp}
C {lab_pin.sym} 1220 630 0 1 {name=lM18d sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 600 0 1 {name=lM18b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M19
W=0.42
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
C {lab_pin.sym} 1220 870 0 1 {name=lM19s sig_type=std_logic lab=sb}
C {lab_pin.sym} 1180 900 0 0 {name=lM19g sig_type=std_logic lab=dp}
C {lab_pin.sym} 1220 930 0 1 {name=lM19d sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=lM19b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M20
W=2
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
C {lab_pin.sym} 1520 570 0 1 {name=lM20s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=lM20g sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 630 0 1 {name=lM20d sig_type=std_logic lab=rb}
C {lab_pin.sym} 1520 600 0 1 {name=lM20b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M21
W=0.42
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
C {lab_pin.sym} 1520 870 0 1 {name=lM21s sig_type=std_logic lab=rb}
C {lab_pin.sym} 1480 900 0 0 {name=lM21g sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 930 0 1 {name=lM21d sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=lM21b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M22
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
C {lab_pin.sym} 1820 570 0 1 {name=lM22s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=lM22g sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 630 0 1 {name=lM22d sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 600 0 1 {name=lM22b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M23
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
C {lab_pin.sym} 2120 570 0 1 {name=lM23s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=lM23g sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 630 0 1 {name=lM23d sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 600 0 1 {name=lM23b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M24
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
C {lab_pin.sym} 1820 870 0 1 {name=lM24s sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 900 0 0 {name=lM24g sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 930 0 1 {name=lM24d sig_type=std_logic lab=setstack}
C {lab_pin.sym} 1820 900 0 1 {name=lM24b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M25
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
C {lab_pin.sym} 2120 870 0 1 {name=lM25s sig_type=std_logic lab=setstack}
C {lab_pin.sym} 2080 900 0 0 {name=lM25g sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 930 0 1 {name=lM25d sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=lM25b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M26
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
C {lab_pin.sym} 2420 570 0 1 {name=lM26s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=lM26g sig_type=std_logic lab=rb}
C {lab_pin.sym} 2420 630 0 1 {name=lM26d sig_type=std_logic lab=qb}
C {lab_pin.sym} 2420 600 0 1 {name=lM26b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=M27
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
C {lab_pin.sym} 2720 570 0 1 {name=lM27s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 600 0 0 {name=lM27g sig_type=std_logic lab=q}
C {lab_pin.sym} 2720 630 0 1 {name=lM27d sig_type=std_logic lab=qb}
C {lab_pin.sym} 2720 600 0 1 {name=lM27b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=M28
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
C {lab_pin.sym} 2420 870 0 1 {name=lM28s sig_type=std_logic lab=qb}
C {lab_pin.sym} 2380 900 0 0 {name=lM28g sig_type=std_logic lab=rb}
C {lab_pin.sym} 2420 930 0 1 {name=lM28d sig_type=std_logic lab=resetstack}
C {lab_pin.sym} 2420 900 0 1 {name=lM28b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=M29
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
C {lab_pin.sym} 2720 870 0 1 {name=lM29s sig_type=std_logic lab=resetstack}
C {lab_pin.sym} 2680 900 0 0 {name=lM29g sig_type=std_logic lab=q}
C {lab_pin.sym} 2720 930 0 1 {name=lM29d sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 900 0 1 {name=lM29b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=M30
W=2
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
C {lab_pin.sym} 3020 570 0 1 {name=lM30s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=lM30g sig_type=std_logic lab=qb}
C {lab_pin.sym} 3020 630 0 1 {name=lM30d sig_type=std_logic lab=cmp}
C {lab_pin.sym} 3020 600 0 1 {name=lM30b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=M31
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
C {lab_pin.sym} 3020 870 0 1 {name=lM31s sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2980 900 0 0 {name=lM31g sig_type=std_logic lab=qb}
C {lab_pin.sym} 3020 930 0 1 {name=lM31d sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 900 0 1 {name=lM31b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 600 0 0 {name=M32
W=2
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
C {lab_pin.sym} 3320 570 0 1 {name=lM32s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 600 0 0 {name=lM32g sig_type=std_logic lab=q}
C {lab_pin.sym} 3320 630 0 1 {name=lM32d sig_type=std_logic lab=spare}
C {lab_pin.sym} 3320 600 0 1 {name=lM32b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 900 0 0 {name=M33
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
C {lab_pin.sym} 3320 870 0 1 {name=lM33s sig_type=std_logic lab=spare}
C {lab_pin.sym} 3280 900 0 0 {name=lM33g sig_type=std_logic lab=q}
C {lab_pin.sym} 3320 930 0 1 {name=lM33d sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 900 0 1 {name=lM33b sig_type=std_logic lab=vss}
