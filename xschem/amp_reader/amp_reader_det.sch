v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MIE W=0.84 L=0.15 m=1: DET_EN inverter} 60 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DET_EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MIEN W=0.42 L=0.15 m=1: DET_EN inverter} 460 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=DET_EN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MBE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MBE W=1 L=0.15 m=1: bias switch, off when DET_EN = 0} 860 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=RBT}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RBIAS W=0.35 L=58 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RBIAS W=0.35 L=58: 55k: 20 uA into MB} 1260 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=RBT}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MB L=1 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {MB W=0.5 L=1 m=4: mirror diode, 4 units of 5 uA, L 1 for matching} 1660 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l16 lab=VBN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MBOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MBOFF W=0.42 L=0.15 m=1: holds the mirror off when DET_EN = 0} 2060 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l20 lab=VBN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MD1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MD1 W=8 L=0.15 m=1: peak follower on OUTP, lvt for comparator headroom; W 8 for a low Vgs; about 12 fF on the tank} 60 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l26 lab=ENV}
C {devices/lab_pin.sym} 20 300 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MD2 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MD2 W=8 L=0.15 m=1: peak follower on OUTN} 460 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l30 lab=ENV}
C {devices/lab_pin.sym} 420 300 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CENV model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CENV 10x10 MF=1: 200 fF hold: 3 mV ripple at 30 uA} 860 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l32 lab=ENV}
C {devices/lab_pin.sym} 800 330 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS0 L=1 W=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
T {MS0 W=0.5 L=1 m=6: follower sink 30 uA (6 units of 5 uA)} 1260 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l34 lab=ENV}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 lab=VBN}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 300 0 0 {name=RLP W=0.35 L=5.1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RLP W=0.35 L=5.1: RC low-pass with CLP, 1 ns} 1660 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l38 lab=ENV}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l39 lab=ENVS}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CLP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CLP 10x10 MF=1: RC low-pass with RLP} 2060 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l41 lab=ENVS}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MBN L=1 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {MBN W=0.5 L=1 m=4: 20 uA into the pfet diode} 60 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l43 lab=VBP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l44 lab=VBN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MBP L=1 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {MBP W=1 L=1 m=4: pfet mirror diode, 4 units of 5 uA} 460 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 lab=VBP}
C {devices/lab_pin.sym} 420 630 0 0 {name=l49 lab=VBP}
C {devices/lab_pin.sym} 420 600 0 0 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MBPOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MBPOFF W=0.42 L=0.15 m=1: holds the pfet mirror off when DET_EN = 0} 860 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l52 lab=DET_EN}
C {devices/lab_pin.sym} 820 630 0 0 {name=l53 lab=VBP}
C {devices/lab_pin.sym} 820 600 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPB L=1 W=1 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
T {MPB W=1 L=1 m=14: 70 uA: sets TGT 3 at 1.2 Vpp (bench amp)} 1260 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l56 lab=VBP}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l57 lab=REF}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MIT0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MIT0 W=0.84 L=0.15 m=1: TGT inverter} 1660 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l60 lab=TGT0}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l61 lab=TB0}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MITN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MITN0 W=0.42 L=0.15 m=1: TGT inverter} 2060 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l63 lab=TB0}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l64 lab=TGT0}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPT0 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPT0 W=1 L=1 m=1: 1 x 5 uA: +1 x 0.1 Vpp} 60 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l68 lab=VBP}
C {devices/lab_pin.sym} 20 930 0 0 {name=l69 lab=PT0}
C {devices/lab_pin.sym} 20 900 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPW0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MPW0 W=1 L=0.15 m=1: TGT0 switch} 460 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l71 lab=PT0}
C {devices/lab_pin.sym} 380 900 0 0 {name=l72 lab=TB0}
C {devices/lab_pin.sym} 420 930 0 0 {name=l73 lab=REF}
C {devices/lab_pin.sym} 420 900 0 0 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MIT1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MIT1 W=0.84 L=0.15 m=1: TGT inverter} 860 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l76 lab=TGT1}
C {devices/lab_pin.sym} 820 930 0 0 {name=l77 lab=TB1}
C {devices/lab_pin.sym} 820 900 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MITN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MITN1 W=0.42 L=0.15 m=1: TGT inverter} 1260 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l79 lab=TB1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l80 lab=TGT1}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MPT1 L=1 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {MPT1 W=1 L=1 m=2: 2 x 5 uA: +2 x 0.1 Vpp} 1660 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l84 lab=VBP}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l85 lab=PT1}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MPW1 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {MPW1 W=1 L=0.15 m=2: TGT1 switch} 2060 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l87 lab=PT1}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l88 lab=TB1}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l89 lab=REF}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MIT2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MIT2 W=0.84 L=0.15 m=1: TGT inverter} 60 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l92 lab=TGT2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l93 lab=TB2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MITN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MITN2 W=0.42 L=0.15 m=1: TGT inverter} 460 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l95 lab=TB2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l96 lab=TGT2}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPT2 L=1 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {MPT2 W=1 L=1 m=4: 4 x 5 uA: +4 x 0.1 Vpp} 860 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l100 lab=VBP}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l101 lab=PT2}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPW2 L=0.15 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {MPW2 W=1 L=0.15 m=4: TGT2 switch} 1260 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l103 lab=PT2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l104 lab=TB2}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l105 lab=REF}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPT7 L=1 W=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
T {MPT7 W=1 L=1 m=16: 80 uA more at TGT 7: starves the reference follower, REF far above any ENV} 1660 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l108 lab=VBP}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l109 lab=P7C}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPW7A L=0.15 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {MPW7A W=1 L=0.15 m=4: TGT 7 decode: three in series} 2060 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l111 lab=P7C}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l112 lab=TB2}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l113 lab=P7A}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPW7B L=0.15 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {MPW7B W=1 L=0.15 m=4: TGT 7 decode} 60 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l115 lab=P7A}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l116 lab=TB1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l117 lab=P7B}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPW7C L=0.15 W=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {MPW7C W=1 L=0.15 m=4: TGT 7 decode} 460 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l119 lab=P7B}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l120 lab=TB0}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l121 lab=REF}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1500 0 0 {name=RT W=0.35 L=1.73 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RT W=0.35 L=1.73: 2.8k: 14 mV per 5 uA = 0.1 Vpp at the detector gain of 0.56} 860 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l123 lab=REF}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l124 lab=RS}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MRE L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MRE W=4 L=0.15 m=1: replica enable: off when DET_EN = 0} 1260 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l127 lab=ENB}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l128 lab=VDR}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l129 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MRIP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MRIP0 W=0.84 L=0.15 m=1: inverter} 1660 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l131 lab=AMP0}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l132 lab=RAB0}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MRIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MRIN0 W=0.42 L=0.15 m=1: inverter} 2060 1540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l134 lab=RAB0}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l135 lab=AMP0}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MRT0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MRT0 W=0.42 L=0.15 m=1: replica top switch} 60 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l138 lab=VDR}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l139 lab=RAB0}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l140 lab=RT0}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l141 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1800 0 0 {name=RRT0 W=0.35 L=36.8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRT0 W=0.35 L=36.8: 16 x 2200/1 ohm} 460 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l142 lab=RT0}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l143 lab=SPR}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MRB0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MRB0 W=0.42 L=0.15 m=1: replica bottom switch} 860 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l145 lab=RB0}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l146 lab=AMP0}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1800 0 0 {name=RRB0 W=0.35 L=36.8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRB0 W=0.35 L=36.8: 16 x 2200/1 ohm} 1260 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l149 lab=SNR}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l150 lab=RB0}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MRIP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MRIP1 W=0.84 L=0.15 m=1: inverter} 1660 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l153 lab=AMP1}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l154 lab=RAB1}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MRIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MRIN1 W=0.42 L=0.15 m=1: inverter} 2060 1840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l156 lab=RAB1}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l157 lab=AMP1}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MRT1 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {MRT1 W=0.42 L=0.15 m=2: replica top switch} 60 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l160 lab=VDR}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l161 lab=RAB1}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l162 lab=RT1}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l163 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2100 0 0 {name=RRT1 W=0.35 L=17.73 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRT1 W=0.35 L=17.73: 16 x 2200/2 ohm} 460 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l164 lab=RT1}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l165 lab=SPR}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MRB1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {MRB1 W=0.42 L=0.15 m=2: replica bottom switch} 860 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l167 lab=RB1}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l168 lab=AMP1}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2100 0 0 {name=RRB1 W=0.35 L=17.73 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRB1 W=0.35 L=17.73: 16 x 2200/2 ohm} 1260 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l171 lab=SNR}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l172 lab=RB1}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=MRIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MRIP2 W=0.84 L=0.15 m=1: inverter} 1660 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l175 lab=AMP2}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l176 lab=RAB2}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l177 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MRIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MRIN2 W=0.42 L=0.15 m=1: inverter} 2060 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l178 lab=RAB2}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l179 lab=AMP2}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MRT2 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {MRT2 W=0.42 L=0.15 m=4: replica top switch} 60 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l182 lab=VDR}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l183 lab=RAB2}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l184 lab=RT2}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l185 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2400 0 0 {name=RRT2 W=0.35 L=8.22 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRT2 W=0.35 L=8.22: 16 x 2200/4 ohm} 460 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l186 lab=RT2}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l187 lab=SPR}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MRB2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {MRB2 W=0.42 L=0.15 m=4: replica bottom switch} 860 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l189 lab=RB2}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l190 lab=AMP2}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2400 0 0 {name=RRB2 W=0.35 L=8.22 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRB2 W=0.35 L=8.22: 16 x 2200/4 ohm} 1260 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l193 lab=SNR}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l194 lab=RB2}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MRIP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MRIP3 W=0.84 L=0.15 m=1: inverter} 1660 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l196 lab=VDD}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l197 lab=AMP3}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l198 lab=RAB3}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l199 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MRIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MRIN3 W=0.42 L=0.15 m=1: inverter} 2060 2440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l200 lab=RAB3}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l201 lab=AMP3}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MRT3 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {MRT3 W=0.42 L=0.15 m=8: replica top switch} 60 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l204 lab=VDR}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l205 lab=RAB3}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l206 lab=RT3}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l207 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2700 0 0 {name=RRT3 W=0.35 L=3.46 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRT3 W=0.35 L=3.46: 16 x 2200/8 ohm} 460 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l208 lab=RT3}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l209 lab=SPR}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=MRB3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {MRB3 W=0.42 L=0.15 m=8: replica bottom switch} 860 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l211 lab=RB3}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l212 lab=AMP3}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2700 0 0 {name=RRB3 W=0.35 L=3.46 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRB3 W=0.35 L=3.46: 16 x 2200/8 ohm} 1260 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l215 lab=SNR}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l216 lab=RB3}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2700 0 0 {name=MRIP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MRIP4 W=0.84 L=0.15 m=1: inverter} 1660 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l219 lab=AMP4}
C {devices/lab_pin.sym} 1620 2730 0 0 {name=l220 lab=RAB4}
C {devices/lab_pin.sym} 1620 2700 0 0 {name=l221 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2700 0 0 {name=MRIN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MRIN4 W=0.42 L=0.15 m=1: inverter} 2060 2740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 2670 0 0 {name=l222 lab=RAB4}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l223 lab=AMP4}
C {devices/lab_pin.sym} 2020 2730 0 0 {name=l224 lab=VSS}
C {devices/lab_pin.sym} 2020 2700 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MRT4 L=0.15 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
T {MRT4 W=0.42 L=0.15 m=16: replica top switch} 60 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l226 lab=VDR}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l227 lab=RAB4}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l228 lab=RT4}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l229 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3000 0 0 {name=RRT4 W=0.35 L=1.08 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRT4 W=0.35 L=1.08: 16 x 2200/16 ohm} 460 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 2970 0 0 {name=l230 lab=RT4}
C {devices/lab_pin.sym} 400 3030 0 0 {name=l231 lab=SPR}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=MRB4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {MRB4 W=0.42 L=0.15 m=16: replica bottom switch} 860 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l233 lab=RB4}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l234 lab=AMP4}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3000 0 0 {name=RRB4 W=0.35 L=1.08 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RRB4 W=0.35 L=1.08: 16 x 2200/16 ohm} 1260 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l237 lab=SNR}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l238 lab=RB4}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3000 0 0 {name=MRIP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {MRIP5 W=0.84 L=0.15 m=1: inverter} 1660 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 2970 0 0 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l241 lab=AMP5}
C {devices/lab_pin.sym} 1620 3030 0 0 {name=l242 lab=RAB5}
C {devices/lab_pin.sym} 1620 3000 0 0 {name=l243 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3000 0 0 {name=MRIN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MRIN5 W=0.42 L=0.15 m=1: inverter} 2060 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 2970 0 0 {name=l244 lab=RAB5}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l245 lab=AMP5}
C {devices/lab_pin.sym} 2020 3030 0 0 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 2020 3000 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MRT5 L=0.15 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
T {MRT5 W=0.42 L=0.15 m=32: replica top switch} 60 3340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l248 lab=VDR}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l249 lab=RAB5}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l250 lab=RT5}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l251 lab=VDD}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 3300 0 0 {name=RRT5 W=0.69 L=1.05 model=res_high_po_0p69 spiceprefix=X mult=1}
T {RRT5 W=0.69 L=1.05: 16 x 2200/32 ohm} 460 3340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 3270 0 0 {name=l252 lab=RT5}
C {devices/lab_pin.sym} 400 3330 0 0 {name=l253 lab=SPR}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3300 0 0 {name=MRB5 L=0.15 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {MRB5 W=0.42 L=0.15 m=32: replica bottom switch} 860 3340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 3270 0 0 {name=l255 lab=RB5}
C {devices/lab_pin.sym} 780 3300 0 0 {name=l256 lab=AMP5}
C {devices/lab_pin.sym} 820 3330 0 0 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 3300 0 0 {name=RRB5 W=0.69 L=1.05 model=res_high_po_0p69 spiceprefix=X mult=1}
T {RRB5 W=0.69 L=1.05: 16 x 2200/32 ohm} 1260 3340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 3270 0 0 {name=l259 lab=SNR}
C {devices/lab_pin.sym} 1200 3330 0 0 {name=l260 lab=RB5}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3300 0 0 {name=MRP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MRP W=4 L=0.35 m=1: core pfet / 16, diode: CMR = core common mode} 1660 3340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 3270 0 0 {name=l262 lab=SPR}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l263 lab=CMR}
C {devices/lab_pin.sym} 1620 3330 0 0 {name=l264 lab=CMR}
C {devices/lab_pin.sym} 1620 3300 0 0 {name=l265 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3300 0 0 {name=MRN L=0.3 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MRN W=2.5 L=0.3 m=1: core nfet / 16, diode} 2060 3340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 3270 0 0 {name=l266 lab=CMR}
C {devices/lab_pin.sym} 1980 3300 0 0 {name=l267 lab=CMR}
C {devices/lab_pin.sym} 2020 3330 0 0 {name=l268 lab=SNR}
C {devices/lab_pin.sym} 2020 3300 0 0 {name=l269 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=MRF L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MRF W=8 L=0.15 m=1: reference follower, as MD1} 60 3640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l270 lab=VDD}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l271 lab=CMR}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l272 lab=RS}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l273 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=MSR L=1 W=0.5 nf=1 mult=23 model=nfet_01v8 spiceprefix=X}
T {MSR W=0.5 L=1 m=23: 115 uA: the follower keeps 30 uA (as MD) at TGT 3} 460 3640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 3570 0 0 {name=l274 lab=RS}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l275 lab=VBN}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l276 lab=VSS}
C {devices/lab_pin.sym} 420 3600 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3600 0 0 {name=CREF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CREF 10x10 MF=1: filters the reference} 860 3640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 3570 0 0 {name=l278 lab=REF}
C {devices/lab_pin.sym} 800 3630 0 0 {name=l279 lab=VSS}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=AMP5}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=AMP4}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=AMP3}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=AMP2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=AMP1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=AMP0}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=TGT2}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=TGT1}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=TGT0}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=DET_EN}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=ENVS}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=REF}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=VSS}
