v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIC L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {CLKB nand, quiet when off} 60 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=CLKB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MIC2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nand} 460 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=DET_EN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=CLKB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MICN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand} 860 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=CLKB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=MIX}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MICN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nand} 1260 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=MIX}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=DET_EN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MIE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {DET_EN inverter} 1660 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=DET_EN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=ENB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MIEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {DET_EN inverter} 2060 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=DET_EN}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCE L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable switch} 60 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=TE}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MCT L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {tail, on with CLK high} 460 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=TE}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=CLKB}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=TL}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MC1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W 4: pfet pair, inputs at 0.4..0.6 V} 860 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=TL}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=ENVS}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=XA}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MC2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {input pair} 1260 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=TL}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=REF}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=XB}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch} 1660 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 lab=XA}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=OB}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 lab=OA}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch} 2060 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 lab=XB}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=OA}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 lab=OB}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch} 60 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=OA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=OB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch} 460 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=OB}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=OA}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset while CLK low} 860 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=OA}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=CLKB}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset} 1260 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=OB}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=CLKB}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset} 1660 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 lab=XA}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=CLKB}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset} 2060 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 lab=XB}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=CLKB}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MLNA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor latch} 60 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=AMP_HI}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=OA}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MLNA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor latch} 460 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l77 lab=AMP_HI}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=QB}
C {devices/lab_pin.sym} 420 930 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MLPA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor latch} 860 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=OA}
C {devices/lab_pin.sym} 820 930 0 0 {name=l83 lab=MA}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MLPA2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor latch} 1260 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l85 lab=MA}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=QB}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l87 lab=AMP_HI}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MLNB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor latch} 1660 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 lab=OB}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MLNB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor latch} 2060 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l93 lab=QB}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 lab=AMP_HI}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MLPB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor latch} 60 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=OB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=MB}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MLPB2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor latch} 460 1240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l101 lab=MB}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=AMP_HI}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 lab=QB}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 lab=VDD}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ENVS}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=REF}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=DET_EN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=AMP_HI}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
