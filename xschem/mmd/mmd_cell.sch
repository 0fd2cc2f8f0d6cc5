v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=FIN}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=MIN}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=P}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=RSTN}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=FO}
C {devices/opin.sym} -600 -400 0 0 {name=p6 lab=MO}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -240 0 0 {name=p8 lab=VSS}
T {ff A stage-1 clock, divide; on XA: PXA can't lift it} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=XA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=FIN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=PXA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {stage-1 nand pull-up} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=PXA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=Q1B}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {stage-1 nand pull-up} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=PXA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=Q2B}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {2-stack nand pull-down} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNA1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=XA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=Q1B}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=NXA0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {2-stack nand pull-down} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNA2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=NXA0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=Q2B}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {stage-2 precharge} 1040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPA5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=YA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=FIN}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {stage-2 evaluate} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNA5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=YA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=XA}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=NYA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {stage-2 clock foot} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNA6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=NYA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=FIN}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {output pull-up} 40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPA6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=Q1B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=YA}
C {devices/lab_pin.sym} 20 170 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {output clock gate, 3-stack} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNA7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l37 lab=Q1B}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=FIN}
C {devices/lab_pin.sym} 220 230 0 0 {name=l39 lab=NOA}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=VSS}
T {output pull-down} 440 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNA8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 lab=NOA}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=YA}
C {devices/lab_pin.sym} 420 230 0 0 {name=l43 lab=NRA}
C {devices/lab_pin.sym} 420 200 0 0 {name=l44 lab=VSS}
T {reset cut} 640 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNA9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l45 lab=NRA}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=RSTN}
C {devices/lab_pin.sym} 620 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l48 lab=VSS}
T {reset hold, state 0} 840 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPA7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l49 lab=Q1B}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=RSTN}
C {devices/lab_pin.sym} 820 170 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l52 lab=VDD}
T {ff B stage-1 clock, swallow; on XB} 1040 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPB0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l53 lab=XB}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 lab=FIN}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l55 lab=PXB}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l56 lab=VDD}
T {stage-1 nand pull-up} 1240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l57 lab=PXB}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=FO}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l60 lab=VDD}
T {stage-1 nand pull-up} 1440 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l61 lab=PXB}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=MO}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 lab=VDD}
T {stage-1 nand pull-up} 40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPB3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l65 lab=PXB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=P}
C {devices/lab_pin.sym} 20 370 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
T {3-stack nand pull-down} 240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l69 lab=XB}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 lab=FO}
C {devices/lab_pin.sym} 220 430 0 0 {name=l71 lab=NXB0}
C {devices/lab_pin.sym} 220 400 0 0 {name=l72 lab=VSS}
T {3-stack nand pull-down} 440 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNB2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l73 lab=NXB0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 lab=MO}
C {devices/lab_pin.sym} 420 430 0 0 {name=l75 lab=NXB1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l76 lab=VSS}
T {3-stack nand pull-down} 640 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNB3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l77 lab=NXB1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 lab=P}
C {devices/lab_pin.sym} 620 430 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l80 lab=VSS}
T {stage-2 precharge} 840 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPB5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l81 lab=YB}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=FIN}
C {devices/lab_pin.sym} 820 370 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l84 lab=VDD}
T {stage-2 evaluate} 1040 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNB5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l85 lab=YB}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 lab=XB}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l87 lab=NYB}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l88 lab=VSS}
T {stage-2 clock foot} 1240 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNB6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l89 lab=NYB}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 lab=FIN}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l92 lab=VSS}
T {output pull-up} 1440 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPB6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l93 lab=Q2B}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l94 lab=YB}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l96 lab=VDD}
T {output clock gate, 3-stack} 40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=Q2B}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=FIN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 lab=NOB}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
T {output pull-down} 240 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNB8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l101 lab=NOB}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 lab=YB}
C {devices/lab_pin.sym} 220 630 0 0 {name=l103 lab=NRB}
C {devices/lab_pin.sym} 220 600 0 0 {name=l104 lab=VSS}
T {reset cut} 440 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNB9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l105 lab=NRB}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 lab=RSTN}
C {devices/lab_pin.sym} 420 630 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l108 lab=VSS}
T {reset hold, state 0} 640 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPB7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l109 lab=Q2B}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 lab=RSTN}
C {devices/lab_pin.sym} 620 570 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 0 {name=l112 lab=VDD}
T {ff C stage-1 clock, end of cycle; on XC} 840 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPC0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l113 lab=XC}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 lab=FIN}
C {devices/lab_pin.sym} 820 570 0 0 {name=l115 lab=PXC}
C {devices/lab_pin.sym} 820 600 0 0 {name=l116 lab=VDD}
T {stage-1 nand pull-up} 1040 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPC1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l117 lab=PXC}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 lab=MIN}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l120 lab=VDD}
T {stage-1 nand pull-up} 1240 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPC2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l121 lab=PXC}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l122 lab=Q1B}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l124 lab=VDD}
T {stage-1 nand pull-up} 1440 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPC3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l125 lab=PXC}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l126 lab=Q2B}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l128 lab=VDD}
T {3-stack nand pull-down} 40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNC1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l129 lab=XC}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=MIN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l131 lab=NXC0}
C {devices/lab_pin.sym} 20 800 0 0 {name=l132 lab=VSS}
T {3-stack nand pull-down} 240 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNC2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l133 lab=NXC0}
C {devices/lab_pin.sym} 180 800 0 0 {name=l134 lab=Q1B}
C {devices/lab_pin.sym} 220 830 0 0 {name=l135 lab=NXC1}
C {devices/lab_pin.sym} 220 800 0 0 {name=l136 lab=VSS}
T {3-stack nand pull-down} 440 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNC3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l137 lab=NXC1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l138 lab=Q2B}
C {devices/lab_pin.sym} 420 830 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 0 {name=l140 lab=VSS}
T {stage-2 precharge} 640 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPC5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 0 {name=l141 lab=YC}
C {devices/lab_pin.sym} 580 800 0 0 {name=l142 lab=FIN}
C {devices/lab_pin.sym} 620 770 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 620 800 0 0 {name=l144 lab=VDD}
T {stage-2 evaluate} 840 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNC5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l145 lab=YC}
C {devices/lab_pin.sym} 780 800 0 0 {name=l146 lab=XC}
C {devices/lab_pin.sym} 820 830 0 0 {name=l147 lab=NYC}
C {devices/lab_pin.sym} 820 800 0 0 {name=l148 lab=VSS}
T {stage-2 clock foot} 1040 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNC6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l149 lab=NYC}
C {devices/lab_pin.sym} 980 800 0 0 {name=l150 lab=FIN}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l152 lab=VSS}
T {output pull-up} 1240 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPC6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l153 lab=MB}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l154 lab=YC}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l156 lab=VDD}
T {output clock gate, 3-stack} 1440 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MNC7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l157 lab=MB}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l158 lab=FIN}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l159 lab=NOC}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l160 lab=VSS}
T {output pull-down} 40 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNC8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l161 lab=NOC}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=YC}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l163 lab=NRC}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l164 lab=VSS}
T {reset cut} 240 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNC9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l165 lab=NRC}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l166 lab=RSTN}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l168 lab=VSS}
T {reset hold, state 0} 440 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPC7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l169 lab=MB}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l170 lab=RSTN}
C {devices/lab_pin.sym} 420 970 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l172 lab=VDD}
T {W 1.68: next cell clock, 12 fF} 640 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPQ L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l173 lab=FO}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l174 lab=Q1B}
C {devices/lab_pin.sym} 620 970 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l176 lab=VDD}
T {W 0.84: next cell clock, 12 fF} 840 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNQ L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l177 lab=FO}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l178 lab=Q1B}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l180 lab=VSS}
T {M buffer} 1040 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPM L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l181 lab=MO}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l182 lab=MB}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l184 lab=VDD}
T {M buffer} 1240 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNM L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l185 lab=MO}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l186 lab=MB}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l188 lab=VSS}
