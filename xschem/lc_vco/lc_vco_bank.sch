v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {band bit high opens the switch} 60 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=BAND0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=BB0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=BB0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=BAND0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CP0 model=cap_mim_m3_1 W=4.02 L=4.02 MF=1 spiceprefix=X}
T {35 fF: 30..45 MHz a band step} 860 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=XP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CN0 model=cap_mim_m3_1 W=4.02 L=4.02 MF=1 spiceprefix=X}
T {as CP} 1260 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=OUTN}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=XN0}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MSP0 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 16: 45 ohm, Q 25} 1660 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 lab=XP0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=BB0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MSN0 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MSP} 2060 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=XN0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=BB0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MUP0 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, open drain at VDD} 60 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=BB0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=XP0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MUN0 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MUP} 460 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=BB0}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=XN0}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {band bit high opens the switch} 860 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=BAND1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l31 lab=BB1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 1260 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 lab=BB1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=BAND1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CP1 model=cap_mim_m3_1 W=4.02 L=4.02 MF=2 spiceprefix=X}
T {35 fF: 30..45 MHz a band step} 1660 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l38 lab=XP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CN1 model=cap_mim_m3_1 W=4.02 L=4.02 MF=2 spiceprefix=X}
T {as CP} 2060 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l39 lab=OUTN}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l40 lab=XN1}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSP1 L=0.15 W=16 nf=4 mult=2 model=nfet_01v8 spiceprefix=X}
T {W 16: 45 ohm, Q 25} 60 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=XP1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=BB1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MSN1 L=0.15 W=16 nf=4 mult=2 model=nfet_01v8 spiceprefix=X}
T {as MSP} 460 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=XN1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=BB1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MUP1 L=1 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, open drain at VDD} 860 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 lab=BB1}
C {devices/lab_pin.sym} 820 630 0 0 {name=l51 lab=XP1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MUN1 L=1 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {as MUP} 1260 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 lab=BB1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l55 lab=XN1}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {band bit high opens the switch} 1660 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l58 lab=BAND2}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l59 lab=BB2}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 2060 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l61 lab=BB2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l62 lab=BAND2}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CP2 model=cap_mim_m3_1 W=4.02 L=4.02 MF=4 spiceprefix=X}
T {35 fF: 30..45 MHz a band step} 60 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 870 0 0 {name=l65 lab=OUTP}
C {devices/lab_pin.sym} 0 930 0 0 {name=l66 lab=XP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CN2 model=cap_mim_m3_1 W=4.02 L=4.02 MF=4 spiceprefix=X}
T {as CP} 460 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 870 0 0 {name=l67 lab=OUTN}
C {devices/lab_pin.sym} 400 930 0 0 {name=l68 lab=XN2}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MSP2 L=0.15 W=16 nf=4 mult=4 model=nfet_01v8 spiceprefix=X}
T {W 16: 45 ohm, Q 25} 860 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l69 lab=XP2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l70 lab=BB2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 820 900 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MSN2 L=0.15 W=16 nf=4 mult=4 model=nfet_01v8 spiceprefix=X}
T {as MSP} 1260 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l73 lab=XN2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l74 lab=BB2}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MUP2 L=1 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, open drain at VDD} 1660 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l78 lab=BB2}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l79 lab=XP2}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MUN2 L=1 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {as MUP} 2060 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l82 lab=BB2}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l83 lab=XN2}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {band bit high opens the switch} 60 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l86 lab=BAND3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l87 lab=BB3}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l89 lab=BB3}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l90 lab=BAND3}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CP3 model=cap_mim_m3_1 W=4.02 L=4.02 MF=8 spiceprefix=X}
T {35 fF: 30..45 MHz a band step} 860 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l93 lab=OUTP}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l94 lab=XP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CN3 model=cap_mim_m3_1 W=4.02 L=4.02 MF=8 spiceprefix=X}
T {as CP} 1260 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l96 lab=XN3}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MSP3 L=0.15 W=16 nf=4 mult=8 model=nfet_01v8 spiceprefix=X}
T {W 16: 45 ohm, Q 25} 1660 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l97 lab=XP3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l98 lab=BB3}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MSN3 L=0.15 W=16 nf=4 mult=8 model=nfet_01v8 spiceprefix=X}
T {as MSP} 2060 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l101 lab=XN3}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l102 lab=BB3}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MUP3 L=1 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, open drain at VDD} 60 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l106 lab=BB3}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l107 lab=XP3}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MUN3 L=1 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {as MUP} 460 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l110 lab=BB3}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l111 lab=XN3}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CF model=cap_mim_m3_1 W=13.0 L=13.0 MF=1 spiceprefix=X}
T {346 fF: band placement with div2's pull, doc/notes/vco.md} 860 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l113 lab=OUTP}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l114 lab=OUTN}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=BAND3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=BAND2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=BAND1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=BAND0}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
