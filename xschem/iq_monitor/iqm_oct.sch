v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=B}
C {devices/iopin.sym} -600 -720 0 0 {name=p2 lab=T}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=F0}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=F1}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=F2}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=F3}
C {devices/ipin.sym} -600 -320 0 0 {name=p7 lab=F4}
C {devices/ipin.sym} -600 -240 0 0 {name=p8 lab=F5}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=F6}
C {devices/ipin.sym} -600 -80 0 0 {name=p10 lab=F7}
C {devices/ipin.sym} -600 0 0 0 {name=p11 lab=F0B}
C {devices/ipin.sym} -600 80 0 0 {name=p12 lab=F1B}
C {devices/ipin.sym} -600 160 0 0 {name=p13 lab=F2B}
C {devices/ipin.sym} -600 240 0 0 {name=p14 lab=F3B}
C {devices/ipin.sym} -600 320 0 0 {name=p15 lab=F4B}
C {devices/ipin.sym} -600 400 0 0 {name=p16 lab=F5B}
C {devices/ipin.sym} -600 480 0 0 {name=p17 lab=F6B}
C {devices/ipin.sym} -600 560 0 0 {name=p18 lab=F7B}
C {devices/ipin.sym} -600 640 0 0 {name=p19 lab=C}
C {devices/ipin.sym} -600 720 0 0 {name=p20 lab=CB}
C {devices/iopin.sym} -600 800 0 0 {name=p21 lab=OUT}
C {devices/iopin.sym} -600 880 0 0 {name=p22 lab=VDD}
C {devices/iopin.sym} -600 960 0 0 {name=p23 lab=VSS}
T {RU0A L=1.5: unit: two 5p73 L 1.5 in parallel, 78.9 ohm at tt (the model, with its contacts): 360 units 28 kohm, 64 uA; a tap sees ~7 kohm, and the ladder relaxes a tap change through the ends, ~1.5 ns} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RU0A L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {RU0B L=1.5: the other half of the unit} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 0 0 0 {name=RU0B L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=N1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
T {RU1A L=1.5: unit, as RU0A} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 0 0 0 {name=RU1A L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=N2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=N1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=VSS}
T {RU1B L=1.5: the other half of the unit} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 0 0 0 {name=RU1B L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=N2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=N1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=VSS}
T {RU2A L=1.5: unit, as RU0A} 840 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 0 0 0 {name=RU2A L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=N3}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=N2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=VSS}
T {RU2B L=1.5: the other half of the unit} 1040 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 0 0 0 {name=RU2B L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 lab=N3}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 lab=N2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=VSS}
T {RU3A L=1.5: unit, as RU0A} 1240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 0 0 0 {name=RU3A L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=N4}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=N3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 lab=VSS}
T {RU3B L=1.5: the other half of the unit} 1440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 0 0 0 {name=RU3B L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l22 lab=N4}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l23 lab=N3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 lab=VSS}
T {RU4A L=1.5: unit, as RU0A} 40 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 300 0 0 {name=RU4A L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=N5}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=N4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=VSS}
T {RU4B L=1.5: the other half of the unit} 240 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 300 0 0 {name=RU4B L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l28 lab=N5}
C {devices/lab_pin.sym} 200 330 0 0 {name=l29 lab=N4}
C {devices/lab_pin.sym} 180 300 0 0 {name=l30 lab=VSS}
T {RU5A L=1.5: unit, as RU0A} 440 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 300 0 0 {name=RU5A L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l31 lab=N6}
C {devices/lab_pin.sym} 400 330 0 0 {name=l32 lab=N5}
C {devices/lab_pin.sym} 380 300 0 0 {name=l33 lab=VSS}
T {RU5B L=1.5: the other half of the unit} 640 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 300 0 0 {name=RU5B L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l34 lab=N6}
C {devices/lab_pin.sym} 600 330 0 0 {name=l35 lab=N5}
C {devices/lab_pin.sym} 580 300 0 0 {name=l36 lab=VSS}
T {RU6A L=1.5: unit, as RU0A} 840 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 300 0 0 {name=RU6A L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l37 lab=N7}
C {devices/lab_pin.sym} 800 330 0 0 {name=l38 lab=N6}
C {devices/lab_pin.sym} 780 300 0 0 {name=l39 lab=VSS}
T {RU6B L=1.5: the other half of the unit} 1040 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 300 0 0 {name=RU6B L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l40 lab=N7}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l41 lab=N6}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 lab=VSS}
T {RU7A L=1.5: unit, as RU0A} 1240 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 300 0 0 {name=RU7A L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l43 lab=T}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l44 lab=N7}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l45 lab=VSS}
T {RU7B L=1.5: the other half of the unit} 1440 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 300 0 0 {name=RU7B L=1.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l46 lab=T}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l47 lab=N7}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l48 lab=VSS}
T {MNF0 W=0.5 L=0.15: tap 0 of the octet (TAP[2:0] = 0); 0.5/1 um: eight on G keep it ~8 fF, so a tap change draws little charge from the ladder} 40 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNF0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=G}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=F0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=B}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {MPF0 W=1 L=0.15: the same switch, pfet: taps sit at 0.41..0.59 VDD, both halves conduct} 240 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPF0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l53 lab=G}
C {devices/lab_pin.sym} 180 600 0 0 {name=l54 lab=F0B}
C {devices/lab_pin.sym} 220 570 0 0 {name=l55 lab=B}
C {devices/lab_pin.sym} 220 600 0 0 {name=l56 lab=VDD}
T {MNF1 W=0.5 L=0.15: tap 1 of the octet (TAP[2:0] = 1); 0.5/1 um: eight on G keep it ~8 fF, so a tap change draws little charge from the ladder} 440 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNF1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l57 lab=G}
C {devices/lab_pin.sym} 380 600 0 0 {name=l58 lab=F1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l59 lab=N1}
C {devices/lab_pin.sym} 420 600 0 0 {name=l60 lab=VSS}
T {MPF1 W=1 L=0.15: the same switch, pfet: taps sit at 0.41..0.59 VDD, both halves conduct} 640 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPF1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l61 lab=G}
C {devices/lab_pin.sym} 580 600 0 0 {name=l62 lab=F1B}
C {devices/lab_pin.sym} 620 570 0 0 {name=l63 lab=N1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l64 lab=VDD}
T {MNF2 W=0.5 L=0.15: tap 2 of the octet (TAP[2:0] = 2); 0.5/1 um: eight on G keep it ~8 fF, so a tap change draws little charge from the ladder} 840 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNF2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l65 lab=G}
C {devices/lab_pin.sym} 780 600 0 0 {name=l66 lab=F2}
C {devices/lab_pin.sym} 820 630 0 0 {name=l67 lab=N2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l68 lab=VSS}
T {MPF2 W=1 L=0.15: the same switch, pfet: taps sit at 0.41..0.59 VDD, both halves conduct} 1040 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPF2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l69 lab=G}
C {devices/lab_pin.sym} 980 600 0 0 {name=l70 lab=F2B}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l71 lab=N2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l72 lab=VDD}
T {MNF3 W=0.5 L=0.15: tap 3 of the octet (TAP[2:0] = 3); 0.5/1 um: eight on G keep it ~8 fF, so a tap change draws little charge from the ladder} 1240 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNF3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l73 lab=G}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 lab=F3}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l75 lab=N3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l76 lab=VSS}
T {MPF3 W=1 L=0.15: the same switch, pfet: taps sit at 0.41..0.59 VDD, both halves conduct} 1440 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPF3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l77 lab=G}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l78 lab=F3B}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l79 lab=N3}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l80 lab=VDD}
T {MNF4 W=0.5 L=0.15: tap 4 of the octet (TAP[2:0] = 4); 0.5/1 um: eight on G keep it ~8 fF, so a tap change draws little charge from the ladder} 40 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNF4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l81 lab=G}
C {devices/lab_pin.sym} -20 900 0 0 {name=l82 lab=F4}
C {devices/lab_pin.sym} 20 930 0 0 {name=l83 lab=N4}
C {devices/lab_pin.sym} 20 900 0 0 {name=l84 lab=VSS}
T {MPF4 W=1 L=0.15: the same switch, pfet: taps sit at 0.41..0.59 VDD, both halves conduct} 240 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MPF4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l85 lab=G}
C {devices/lab_pin.sym} 180 900 0 0 {name=l86 lab=F4B}
C {devices/lab_pin.sym} 220 870 0 0 {name=l87 lab=N4}
C {devices/lab_pin.sym} 220 900 0 0 {name=l88 lab=VDD}
T {MNF5 W=0.5 L=0.15: tap 5 of the octet (TAP[2:0] = 5); 0.5/1 um: eight on G keep it ~8 fF, so a tap change draws little charge from the ladder} 440 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNF5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l89 lab=G}
C {devices/lab_pin.sym} 380 900 0 0 {name=l90 lab=F5}
C {devices/lab_pin.sym} 420 930 0 0 {name=l91 lab=N5}
C {devices/lab_pin.sym} 420 900 0 0 {name=l92 lab=VSS}
T {MPF5 W=1 L=0.15: the same switch, pfet: taps sit at 0.41..0.59 VDD, both halves conduct} 640 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPF5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 0 {name=l93 lab=G}
C {devices/lab_pin.sym} 580 900 0 0 {name=l94 lab=F5B}
C {devices/lab_pin.sym} 620 870 0 0 {name=l95 lab=N5}
C {devices/lab_pin.sym} 620 900 0 0 {name=l96 lab=VDD}
T {MNF6 W=0.5 L=0.15: tap 6 of the octet (TAP[2:0] = 6); 0.5/1 um: eight on G keep it ~8 fF, so a tap change draws little charge from the ladder} 840 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNF6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l97 lab=G}
C {devices/lab_pin.sym} 780 900 0 0 {name=l98 lab=F6}
C {devices/lab_pin.sym} 820 930 0 0 {name=l99 lab=N6}
C {devices/lab_pin.sym} 820 900 0 0 {name=l100 lab=VSS}
T {MPF6 W=1 L=0.15: the same switch, pfet: taps sit at 0.41..0.59 VDD, both halves conduct} 1040 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MPF6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l101 lab=G}
C {devices/lab_pin.sym} 980 900 0 0 {name=l102 lab=F6B}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l103 lab=N6}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l104 lab=VDD}
T {MNF7 W=0.5 L=0.15: tap 7 of the octet (TAP[2:0] = 7); 0.5/1 um: eight on G keep it ~8 fF, so a tap change draws little charge from the ladder} 1240 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNF7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l105 lab=G}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l106 lab=F7}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l107 lab=N7}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l108 lab=VSS}
T {MPF7 W=1 L=0.15: the same switch, pfet: taps sit at 0.41..0.59 VDD, both halves conduct} 1440 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MPF7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l109 lab=G}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l110 lab=F7B}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l111 lab=N7}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l112 lab=VDD}
T {MNC W=0.5 L=0.15: octet select (TAP[5:3]); 0.5/1 um: eight on VT keep it ~15 fF with the comparator, so a tap change draws little charge from the ladder} 40 1245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNC L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l113 lab=OUT}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l114 lab=C}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l115 lab=G}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l116 lab=VSS}
T {MPC W=1 L=0.15: pfet of the octet switch} 240 1245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l117 lab=OUT}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l118 lab=CB}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l119 lab=G}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l120 lab=VDD}
