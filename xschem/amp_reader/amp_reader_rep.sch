v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MGP0A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {AMP and DET_EN nand} 60 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=AMP0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=RG0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MGP0B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nand} 460 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=DET_EN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=RG0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MGN0A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 860 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=RG0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=AMP0}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=GX0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MGN0B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 1260 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=GX0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=DET_EN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MGI0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bottom switch drive} 1660 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=RG0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=RE0}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MGI0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 2060 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=RE0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=RG0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MRT0 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L 0.6: 16 x Ron, SPR within 10 mV} 60 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=RG0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=RT0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MRB0 L=1.1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L 1.1: 16 x Ron, SNR within 10 mV} 460 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=RB0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=RE0}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RRT0 W=1.41 L=154.04 model=res_high_po spiceprefix=X mult=1}
T {16 x 2200/1 ohm, array width 1.41} 860 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l33 lab=SPR}
C {devices/lab_pin.sym} 800 330 0 0 {name=l34 lab=RT0}
C {devices/lab_pin.sym} 780 300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RRB0 W=1.41 L=154.04 model=res_high_po spiceprefix=X mult=1}
T {as RRT0} 1260 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l36 lab=RB0}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l37 lab=SNR}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MGP1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {AMP and DET_EN nand} 1660 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 lab=AMP1}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l41 lab=RG1}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MGP1B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nand} 2060 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l44 lab=DET_EN}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l45 lab=RG1}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MGN1A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 60 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 lab=RG1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 lab=AMP1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=GX1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MGN1B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 460 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l51 lab=GX1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l52 lab=DET_EN}
C {devices/lab_pin.sym} 420 630 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MGI1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bottom switch drive} 860 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l56 lab=RG1}
C {devices/lab_pin.sym} 820 630 0 0 {name=l57 lab=RE1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MGI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 1260 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l59 lab=RE1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l60 lab=RG1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MRT1 L=0.6 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {L 0.6: 16 x Ron, SPR within 10 mV} 1660 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l64 lab=RG1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l65 lab=RT1}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MRB1 L=1.1 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {L 1.1: 16 x Ron, SNR within 10 mV} 2060 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l67 lab=RB1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l68 lab=RE1}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RRT1 W=1.41 L=76.34 model=res_high_po spiceprefix=X mult=1}
T {16 x 2200/2 ohm, array width 1.41} 60 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 870 0 0 {name=l71 lab=SPR}
C {devices/lab_pin.sym} 0 930 0 0 {name=l72 lab=RT1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=RRB1 W=1.41 L=76.34 model=res_high_po spiceprefix=X mult=1}
T {as RRT1} 460 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 870 0 0 {name=l74 lab=RB1}
C {devices/lab_pin.sym} 400 930 0 0 {name=l75 lab=SNR}
C {devices/lab_pin.sym} 380 900 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MGP2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {AMP and DET_EN nand} 860 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l78 lab=AMP2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l79 lab=RG2}
C {devices/lab_pin.sym} 820 900 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MGP2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nand} 1260 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l82 lab=DET_EN}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l83 lab=RG2}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MGN2A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 1660 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l85 lab=RG2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l86 lab=AMP2}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l87 lab=GX2}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MGN2B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 2060 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l89 lab=GX2}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l90 lab=DET_EN}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MGI2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bottom switch drive} 60 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 lab=RG2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l95 lab=RE2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MGI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l97 lab=RE2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l98 lab=RG2}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MRT2 L=0.6 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {L 0.6: 16 x Ron, SPR within 10 mV} 860 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l102 lab=RG2}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l103 lab=RT2}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MRB2 L=1.1 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {L 1.1: 16 x Ron, SNR within 10 mV} 1260 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l105 lab=RB2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l106 lab=RE2}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RRT2 W=1.41 L=37.49 model=res_high_po spiceprefix=X mult=1}
T {16 x 2200/4 ohm, array width 1.41} 1660 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l109 lab=SPR}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l110 lab=RT2}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RRB2 W=1.41 L=37.49 model=res_high_po spiceprefix=X mult=1}
T {as RRT2} 2060 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l112 lab=RB2}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l113 lab=SNR}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MGP3A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {AMP and DET_EN nand} 60 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l116 lab=AMP3}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l117 lab=RG3}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MGP3B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nand} 460 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l120 lab=DET_EN}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l121 lab=RG3}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MGN3A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 860 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l123 lab=RG3}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l124 lab=AMP3}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l125 lab=GX3}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MGN3B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 1260 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l127 lab=GX3}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l128 lab=DET_EN}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MGI3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bottom switch drive} 1660 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l132 lab=RG3}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l133 lab=RE3}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MGI3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 2060 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l135 lab=RE3}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l136 lab=RG3}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MRT3 L=0.6 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {L 0.6: 16 x Ron, SPR within 10 mV} 60 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l140 lab=RG3}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l141 lab=RT3}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MRB3 L=1.1 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {L 1.1: 16 x Ron, SNR within 10 mV} 460 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l143 lab=RB3}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l144 lab=RE3}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1800 0 0 {name=RRT3 W=1.41 L=18.06 model=res_high_po spiceprefix=X mult=1}
T {16 x 2200/8 ohm, array width 1.41} 860 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l147 lab=SPR}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l148 lab=RT3}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=RRB3 W=1.41 L=18.06 model=res_high_po spiceprefix=X mult=1}
T {as RRT3} 1260 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l150 lab=RB3}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l151 lab=SNR}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MGP4A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {AMP and DET_EN nand} 1660 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l154 lab=AMP4}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l155 lab=RG4}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MGP4B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nand} 2060 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l158 lab=DET_EN}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l159 lab=RG4}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MGN4A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 60 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l161 lab=RG4}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l162 lab=AMP4}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l163 lab=GX4}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MGN4B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 460 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l165 lab=GX4}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l166 lab=DET_EN}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=MGI4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bottom switch drive} 860 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l170 lab=RG4}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l171 lab=RE4}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MGI4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 1260 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l173 lab=RE4}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l174 lab=RG4}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=MRT4 L=0.6 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
T {L 0.6: 16 x Ron, SPR within 10 mV} 1660 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l178 lab=RG4}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l179 lab=RT4}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MRB4 L=1.1 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {L 1.1: 16 x Ron, SNR within 10 mV} 2060 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l181 lab=RB4}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l182 lab=RE4}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RRT4 W=1.41 L=8.35 model=res_high_po spiceprefix=X mult=1}
T {16 x 2200/16 ohm, array width 1.41} 60 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l185 lab=SPR}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l186 lab=RT4}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=RRB4 W=1.41 L=8.35 model=res_high_po spiceprefix=X mult=1}
T {as RRT4} 460 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l188 lab=RB4}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l189 lab=SNR}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MGP5A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {AMP and DET_EN nand} 860 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l192 lab=AMP5}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l193 lab=RG5}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l194 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MGP5B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nand} 1260 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l196 lab=DET_EN}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l197 lab=RG5}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l198 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MGN5A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 1660 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l199 lab=RG5}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l200 lab=AMP5}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l201 lab=GX5}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MGN5B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand, series pair} 2060 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l203 lab=GX5}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l204 lab=DET_EN}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MGI5P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bottom switch drive} 60 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l208 lab=RG5}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l209 lab=RE5}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l210 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=MGI5N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l211 lab=RE5}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l212 lab=RG5}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=MRT5 L=0.6 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
T {L 0.6: 16 x Ron, SPR within 10 mV} 860 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l216 lab=RG5}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l217 lab=RT5}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l218 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MRB5 L=1.1 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {L 1.1: 16 x Ron, SNR within 10 mV} 1260 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l219 lab=RB5}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l220 lab=RE5}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 2700 0 0 {name=RRT5 W=1.41 L=8.35 model=res_high_po spiceprefix=X mult=2}
T {16 x 2200/32 ohm, two in parallel} 1660 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 2670 0 0 {name=l223 lab=SPR}
C {devices/lab_pin.sym} 1600 2730 0 0 {name=l224 lab=RT5}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 2700 0 0 {name=RRB5 W=1.41 L=8.35 model=res_high_po spiceprefix=X mult=2}
T {as RRT5} 2060 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 2670 0 0 {name=l226 lab=RB5}
C {devices/lab_pin.sym} 2000 2730 0 0 {name=l227 lab=SNR}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MRP L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W 16: core pfets / 16, diode} 60 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l229 lab=SPR}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l230 lab=CMR}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l231 lab=CMR}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l232 lab=SPR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3000 0 0 {name=MRN L=0.3 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W 10: core nfets / 16, diode} 460 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l233 lab=CMR}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l234 lab=CMR}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l235 lab=SNR}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l236 lab=VSS}
T {replica core at 1/16, off without DET_EN} -400 -140 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=AMP5}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=AMP4}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=AMP3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=AMP2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=AMP1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=AMP0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=DET_EN}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=SPR}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=SNR}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
