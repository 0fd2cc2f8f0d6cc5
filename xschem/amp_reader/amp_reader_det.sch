v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {DET_EN inverter} 60 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DET_EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {DET_EN inverter} 460 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=DET_EN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MBE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bias switch} 860 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=RBT}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RBIAS W=0.35 L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
T {55k for 20 uA} 1260 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=RBT}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MB L=1 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {L 1: matching, 4 x 5 uA} 1660 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l16 lab=VBN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MBOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror off when disabled} 2060 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l20 lab=VBN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MD1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W 8 lvt: low Vgs, 12 fF on the tank} 60 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l26 lab=ENV}
C {devices/lab_pin.sym} 20 300 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MD2 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {peak follower, OUTN} 460 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l30 lab=ENV}
C {devices/lab_pin.sym} 420 300 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CENV model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF: 3 mV ripple at 30 uA} 860 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l32 lab=ENV}
C {devices/lab_pin.sym} 800 330 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS0 L=1 W=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
T {follower sink, 6 x 5 uA} 1260 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l34 lab=ENV}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 lab=VBN}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 300 0 0 {name=RLP W=0.35 L=5.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {1 ns low-pass with CLP} 1660 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l38 lab=ENV}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l39 lab=ENVS}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CLP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {low-pass with RLP} 2060 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l41 lab=ENVS}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=RAP W=0.35 L=13.59 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {100k: tank mean, 0.2 % of tank loss} 60 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 0 630 0 0 {name=l44 lab=CMT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 600 0 0 {name=RAN W=0.35 L=13.59 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {as RAP} 460 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 570 0 0 {name=l46 lab=OUTN}
C {devices/lab_pin.sym} 400 630 0 0 {name=l47 lab=CMT}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CCMT model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {35 fF: second harmonic, 1.5 ns settling} 860 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l49 lab=CMT}
C {devices/lab_pin.sym} 800 630 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MVE L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {VDD share and TGT 7 enable} 1260 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l52 lab=ENB}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l53 lab=VDE}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 600 0 0 {name=ROF W=0.35 L=34.96 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {258k: VDD share at TGT 0} 1660 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l55 lab=VDE}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l56 lab=CMT}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MIT0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {TGT inverter} 2060 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l59 lab=TGT0}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l60 lab=TB0}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MITN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {TGT inverter} 60 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l62 lab=TB0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l63 lab=TGT0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPW0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {TGT0 switch} 460 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l66 lab=VDE}
C {devices/lab_pin.sym} 380 900 0 0 {name=l67 lab=TB0}
C {devices/lab_pin.sym} 420 930 0 0 {name=l68 lab=PT0}
C {devices/lab_pin.sym} 420 900 0 0 {name=l69 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 900 0 0 {name=RT0 W=0.35 L=169.47 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {1.25M: VDD share, +0.1 Vpp} 860 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 870 0 0 {name=l70 lab=PT0}
C {devices/lab_pin.sym} 800 930 0 0 {name=l71 lab=CMT}
C {devices/lab_pin.sym} 780 900 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MIT1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {TGT inverter} 1260 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l74 lab=TGT1}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l75 lab=TB1}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MITN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {TGT inverter} 1660 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l77 lab=TB1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l78 lab=TGT1}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MPW1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {TGT1 switch} 2060 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l81 lab=VDE}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l82 lab=TB1}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l83 lab=PT1}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1200 0 0 {name=RT1 W=0.35 L=84.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {625k for +0.2 Vpp} 60 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l85 lab=PT1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l86 lab=CMT}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MIT2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {TGT inverter} 460 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l89 lab=TGT2}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l90 lab=TB2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MITN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {TGT inverter} 860 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l92 lab=TB2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l93 lab=TGT2}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPW2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {TGT2 switch} 1260 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l96 lab=VDE}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l97 lab=TB2}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l98 lab=PT2}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 1200 0 0 {name=RT2 W=0.35 L=42.36 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {313k: +0.4 Vpp, TGT 3 at 1.18 Vpp} 1660 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l100 lab=PT2}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l101 lab=CMT}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPW7A L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 10: CMT within 0.15 V of VDD} 2060 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l103 lab=VDE}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l104 lab=TB2}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l105 lab=P7A}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPW7B L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {TGT 7 decode} 60 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l107 lab=P7A}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l108 lab=TB1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l109 lab=P7B}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPW7C L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {TGT 7 decode} 460 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l111 lab=P7B}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l112 lab=TB0}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l113 lab=CMT}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1500 0 0 {name=MRF L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {reference follower, as MD1} 860 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l116 lab=CMT}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l117 lab=REF}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MSR L=1 W=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
T {reference sink, as MS0} 1260 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l119 lab=REF}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l120 lab=VBN}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1500 0 0 {name=CREF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {reference filter} 1660 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l123 lab=REF}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1500 0 0 {name=RSB W=0.35 L=135.6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {1M: SPR share, a tenth of the offset} 2060 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l125 lab=SPR}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l126 lab=CMT}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l127 lab=VSS}
T {reference, tank mean plus VDD and SPR shares} -400 -100 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=SPR}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=TGT2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=TGT1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=TGT0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=DET_EN}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ENVS}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=REF}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
