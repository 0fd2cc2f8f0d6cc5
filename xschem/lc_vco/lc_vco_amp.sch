v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet switch drive} 60 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=AMP0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=AB0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=AB0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=AMP0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPT0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 2: Ron a quarter of 2.2k} 860 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=AB0}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=T0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bottom switch, 1 um a unit} 1260 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=B0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=AMP0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RT0 W=1.41 L=8.28 model=res_high_po spiceprefix=X mult=1}
T {top 2200/1 ohm} 1660 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 lab=T0}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 lab=SP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RB0 W=1.41 L=8.28 model=res_high_po spiceprefix=X mult=1}
T {bottom 2200/1 ohm} 2060 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l20 lab=SN}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l21 lab=B0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet switch drive} 60 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 lab=AMP1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=AB1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l27 lab=AB1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 lab=AMP1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPT1 L=0.15 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {W 2: Ron a quarter of 2.2k} 860 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 270 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l32 lab=AB1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 lab=T1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNB1 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {bottom switch, 1 um a unit} 1260 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l35 lab=B1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 lab=AMP1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RT1 W=1.41 L=3.49 model=res_high_po spiceprefix=X mult=1}
T {top 2200/2 ohm} 1660 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l39 lab=T1}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l40 lab=SP}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=RB1 W=1.41 L=3.49 model=res_high_po spiceprefix=X mult=1}
T {bottom 2200/2 ohm} 2060 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l42 lab=SN}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l43 lab=B1}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet switch drive} 60 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=AMP2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 lab=AB2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l49 lab=AB2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l50 lab=AMP2}
C {devices/lab_pin.sym} 420 630 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPT2 L=0.15 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {W 2: Ron a quarter of 2.2k} 860 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=AB2}
C {devices/lab_pin.sym} 820 630 0 0 {name=l55 lab=T2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNB2 L=0.15 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {bottom switch, 1 um a unit} 1260 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l57 lab=B2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=AMP2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RT2 W=2.85 L=3.54 model=res_high_po spiceprefix=X mult=1}
T {top 2200/4 ohm} 1660 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l61 lab=T2}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l62 lab=SP}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RB2 W=2.85 L=3.54 model=res_high_po spiceprefix=X mult=1}
T {bottom 2200/4 ohm} 2060 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l64 lab=SN}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l65 lab=B2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet switch drive} 60 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l68 lab=AMP3}
C {devices/lab_pin.sym} 20 930 0 0 {name=l69 lab=AB3}
C {devices/lab_pin.sym} 20 900 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l71 lab=AB3}
C {devices/lab_pin.sym} 380 900 0 0 {name=l72 lab=AMP3}
C {devices/lab_pin.sym} 420 930 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MPT3 L=0.15 W=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {W 2: Ron a quarter of 2.2k} 860 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l76 lab=AB3}
C {devices/lab_pin.sym} 820 930 0 0 {name=l77 lab=T3}
C {devices/lab_pin.sym} 820 900 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNB3 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {bottom switch, 1 um a unit} 1260 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l79 lab=B3}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l80 lab=AMP3}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RT3 W=2.85 L=1.12 model=res_high_po spiceprefix=X mult=1}
T {top 2200/8 ohm} 1660 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l83 lab=T3}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l84 lab=SP}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=RB3 W=2.85 L=1.12 model=res_high_po spiceprefix=X mult=1}
T {bottom 2200/8 ohm} 2060 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l86 lab=SN}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l87 lab=B3}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet switch drive} 60 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=AMP4}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 lab=AB4}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l93 lab=AB4}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l94 lab=AMP4}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPT4 L=0.15 W=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
T {W 2: Ron a quarter of 2.2k} 860 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l98 lab=AB4}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l99 lab=T4}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNB4 L=0.15 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {bottom switch, 1 um a unit} 1260 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l101 lab=B4}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l102 lab=AMP4}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RT4 W=5.73 L=1.135 model=res_high_po spiceprefix=X mult=1}
T {top 2200/16 ohm} 1660 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l105 lab=T4}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l106 lab=SP}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RB4 W=5.73 L=1.135 model=res_high_po spiceprefix=X mult=1}
T {bottom 2200/16 ohm} 2060 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l108 lab=SN}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l109 lab=B4}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MIP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet switch drive} 60 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l112 lab=AMP5}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l113 lab=AB5}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverter} 460 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l115 lab=AB5}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l116 lab=AMP5}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPT5 L=0.15 W=2 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
T {W 2: Ron a quarter of 2.2k} 860 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l120 lab=AB5}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l121 lab=T5}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNB5 L=0.15 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {bottom switch, 1 um a unit} 1260 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l123 lab=B5}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l124 lab=AMP5}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=RT5A W=5.73 L=1.135 model=res_high_po spiceprefix=X mult=1}
T {top MSB half} 1660 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l127 lab=T5}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l128 lab=SP}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=RB5A W=5.73 L=1.135 model=res_high_po spiceprefix=X mult=1}
T {bottom MSB half} 2060 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l130 lab=SN}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l131 lab=B5}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RT5B W=5.73 L=1.135 model=res_high_po spiceprefix=X mult=1}
T {top MSB half} 60 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l133 lab=T5}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l134 lab=SP}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=RB5B W=5.73 L=1.135 model=res_high_po spiceprefix=X mult=1}
T {bottom MSB half} 460 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l136 lab=SN}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l137 lab=B5}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l138 lab=VSS}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=SP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=SN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=AMP5}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=AMP4}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=AMP3}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=AMP2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=AMP1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=AMP0}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
