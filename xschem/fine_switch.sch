v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine DAC bottom-plate switch: bit high puts bot on vref} 0 -220 0 0 0.3 0.3 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=bot}
C {iopin.sym} 80 -160 0 0 {name=p2 lab=vref}
C {ipin.sym} 160 -160 0 0 {name=p3 lab=bit}
C {iopin.sym} 240 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} 320 -160 0 0 {name=p5 lab=vss}
T {driver} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bit}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bitb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum inverter} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=bitb}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=bit}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {output stage} 300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=bitb}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=bot}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vref}
T {lvt with its well on vref: only 1.2 V of drive; 8u within 10% of vref 2.5 to 3.6 ns after bit} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l13 lab=bot}
C {lab_pin.sym} 280 120 0 0 {name=l14 lab=bitb}
C {lab_pin.sym} 320 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 120 0 0 {name=l16 lab=vss}
T {full gate drive} 360 110 0 0 0.2 0.2 {}
T {logic PMOS are hvt: an off pfet_01v8 of L = 0.15 leaks 0.15 to 0.4 uA at ff, 125 C, which power-down cannot afford} 0 -260 0 0 0.2 0.2 {}
