v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse bottom-plate switch for 8 units: off while sampling, then bot to vref or vss by bit} 0 -220 0 0 0.3 0.3 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=bot}
C {iopin.sym} 80 -160 0 0 {name=p2 lab=vref}
C {ipin.sym} 160 -160 0 0 {name=p3 lab=sample}
C {ipin.sym} 240 -160 0 0 {name=p4 lab=bit}
C {iopin.sym} 320 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 400 -160 0 0 {name=p6 lab=vss}
T {delay chain: the switch turns on 6 to 20 ns after sample falls, after the input gates have opened (2 to 6 ns)} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPD1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sample}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=delay1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MND1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=delay1}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=sample}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {L = 1 into 18 fF: the capacitor takes the channel charge that a bare L = 2 stage dumped on its output (0.4 V below vss)} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MPD2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=delay1}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=delay2}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MND2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=delay2}
C {lab_pin.sym} 180 120 0 0 {name=l14 lab=delay1}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MPD3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=delay2}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=delay3}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MND3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l21 lab=delay3}
C {lab_pin.sym} 380 120 0 0 {name=l22 lab=delay2}
C {lab_pin.sym} 420 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MPD4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=delay3}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=delay4}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MND4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l29 lab=delay4}
C {lab_pin.sym} 580 120 0 0 {name=l30 lab=delay3}
C {lab_pin.sym} 620 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=vss}
T {enable = nor(sample, delay4): off at once when sample rises, on only after the delay when it falls} 0 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 340 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l34 lab=sample}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=enable_mid}
C {lab_pin.sym} 20 340 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 460 0 0 {name=MPE2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=enable_mid}
C {lab_pin.sym} -20 460 0 0 {name=l38 lab=delay4}
C {lab_pin.sym} 20 490 0 0 {name=l39 lab=enable}
C {lab_pin.sym} 20 460 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l41 lab=enable}
C {lab_pin.sym} 180 460 0 0 {name=l42 lab=sample}
C {lab_pin.sym} 220 490 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 220 460 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l45 lab=enable}
C {lab_pin.sym} 380 460 0 0 {name=l46 lab=delay4}
C {lab_pin.sym} 420 490 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 460 0 0 {name=l48 lab=vss}
T {enable_b} 600 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 340 0 0 {name=MPE3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 340 0 0 {name=l50 lab=enable}
C {lab_pin.sym} 620 370 0 0 {name=l51 lab=enable_b}
C {lab_pin.sym} 620 340 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=MNE3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l53 lab=enable_b}
C {lab_pin.sym} 580 460 0 0 {name=l54 lab=enable}
C {lab_pin.sym} 620 490 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 460 0 0 {name=l56 lab=vss}
T {vref gate = nand(enable, bit, bit_late)} 0 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l65 lab=gate_p}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=enable}
C {lab_pin.sym} 20 810 0 0 {name=l67 lab=nand_mid}
C {lab_pin.sym} 20 780 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=nand_mid}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=bit}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=nand_low}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=vss}
T {vss gate = nor(enable_b, bit, bit_late)} 400 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 660 0 0 {name=MPN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 380 660 0 0 {name=l74 lab=enable_b}
C {lab_pin.sym} 420 690 0 0 {name=l75 lab=nor_mid}
C {lab_pin.sym} 420 660 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 780 0 0 {name=MPN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l77 lab=nor_mid}
C {lab_pin.sym} 380 780 0 0 {name=l78 lab=bit}
C {lab_pin.sym} 420 810 0 0 {name=l79 lab=nor_low}
C {lab_pin.sym} 420 780 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l81 lab=gate_n}
C {lab_pin.sym} 580 900 0 0 {name=l82 lab=enable_b}
C {lab_pin.sym} 620 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l85 lab=gate_n}
C {lab_pin.sym} 780 900 0 0 {name=l86 lab=bit}
C {lab_pin.sym} 820 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l88 lab=vss}
T {switches} 1000 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 660 0 0 {name=MPS L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l89 lab=vref}
C {lab_pin.sym} 980 660 0 0 {name=l91 lab=gate_p}
C {lab_pin.sym} 1020 690 0 0 {name=l92 lab=bot}
C {lab_pin.sym} 1020 660 0 0 {name=l93 lab=vdd}
T {lvt, 1.2 V of drive; 8u within 10% of vref 2.7 to 3.9 ns after bit. Well on vdd: with the well on vref, the off device leaked 0.2 uA at ss, 125 C into plates sampling a low input (settling bench, down step), and an input above vref forward-biased its drain into vref} 1060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 0 {name=l94 lab=bot}
C {lab_pin.sym} 980 780 0 0 {name=l95 lab=gate_n}
C {lab_pin.sym} 1020 810 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1020 780 0 0 {name=l97 lab=vss}
T {bot may sit at vin up to 1.25 V while sampling, where the vref device stays off} 1060 770 0 0 0.2 0.2 {}
T {logic PMOS are hvt: an off pfet_01v8 of L = 0.15 leaks 0.15 to 0.4 uA at ff, 125 C, which power-down cannot afford} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=CD1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l202 lab=delay1}
C {lab_pin.sym} 800 90 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 60 0 0 {name=CD2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l204 lab=delay2}
C {lab_pin.sym} 1000 90 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 60 0 0 {name=CD3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 0 {name=l206 lab=delay3}
C {lab_pin.sym} 1200 90 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 60 0 0 {name=CD4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 30 0 0 {name=l208 lab=delay4}
C {lab_pin.sym} 1400 90 0 0 {name=l209 lab=vss}
T {delay node loads, 18 fF each} 800 110 0 0 0.2 0.2 {}
T {vref gate pull-up through a follower: high at vdd - Vth (1.03 V ss_cold, 1.34 V tt in acquisition), so the vref device holds 1.63 V with bot 0.3 V below vss at tt. The follower slows the off edge: 10 to 90% in 0.4 ns at tt and 1.3 ns at ss_cold} 1400 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 660 0 0 {name=MPH1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 1380 660 0 0 {name=l301 lab=enable}
C {lab_pin.sym} 1420 690 0 0 {name=l302 lab=gate_hi}
C {lab_pin.sym} 1420 660 0 0 {name=l303 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 660 0 0 {name=MPH2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 1580 660 0 0 {name=l305 lab=bit}
C {lab_pin.sym} 1620 690 0 0 {name=l306 lab=gate_hi}
C {lab_pin.sym} 1620 660 0 0 {name=l307 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=MNF L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l308 lab=gate_hi}
C {lab_pin.sym} 1780 660 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1820 690 0 0 {name=l310 lab=gate_p}
C {lab_pin.sym} 1820 660 0 0 {name=l311 lab=vss}
T {Break before make. Each switch turns on only once bit_late agrees with bit, and turns off on bit alone, so the other switch is off first, the slow vref gate included. The plate crosses 0.6 V 1.4 to 2.4 ns after bit rises and 2 to 7.5 ns after it falls (scratch bench, 160 fF)} 2000 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 660 0 0 {name=MPB1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1980 660 0 0 {name=l402 lab=bit}
C {lab_pin.sym} 2020 690 0 0 {name=l403 lab=bit_late_b}
C {lab_pin.sym} 2020 660 0 0 {name=l404 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MNB1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l405 lab=bit_late_b}
C {lab_pin.sym} 1980 780 0 0 {name=l406 lab=bit}
C {lab_pin.sym} 2020 810 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 2020 780 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 720 0 0 {name=CB1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 690 0 0 {name=l409 lab=bit_late_b}
C {lab_pin.sym} 2200 750 0 0 {name=l410 lab=vss}
T {L = 1 into 18 fF, as in the enable delay} 2040 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 660 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 2380 660 0 0 {name=l412 lab=bit_late_b}
C {lab_pin.sym} 2420 690 0 0 {name=l413 lab=bit_late}
C {lab_pin.sym} 2420 660 0 0 {name=l414 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 750 0 0 {name=l415 lab=bit_late}
C {lab_pin.sym} 2380 780 0 0 {name=l416 lab=bit_late_b}
C {lab_pin.sym} 2420 810 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 2420 780 0 0 {name=l418 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 660 0 0 {name=MPH3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2720 630 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 2680 660 0 0 {name=l420 lab=bit_late}
C {lab_pin.sym} 2720 690 0 0 {name=l421 lab=gate_hi}
C {lab_pin.sym} 2720 660 0 0 {name=l422 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=MNP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 870 0 0 {name=l423 lab=nand_low}
C {lab_pin.sym} 2680 900 0 0 {name=l424 lab=bit_late}
C {lab_pin.sym} 2720 930 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 2720 900 0 0 {name=l426 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 660 0 0 {name=MPN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3020 630 0 0 {name=l427 lab=nor_low}
C {lab_pin.sym} 2980 660 0 0 {name=l428 lab=bit_late}
C {lab_pin.sym} 3020 690 0 0 {name=l429 lab=gate_n}
C {lab_pin.sym} 3020 660 0 0 {name=l430 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=MNN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l431 lab=gate_n}
C {lab_pin.sym} 2980 900 0 0 {name=l432 lab=bit_late}
C {lab_pin.sym} 3020 930 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 3020 900 0 0 {name=l434 lab=vss}
