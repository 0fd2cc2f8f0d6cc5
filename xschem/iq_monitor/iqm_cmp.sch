v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=ENB}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=CMP}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=VSS}
T {MPG1 W=2 L=0.15: PHI = NOR(CLK, ENB), low while EN = 0} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPG1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=PG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MPG2 W=2 L=0.15: series p 2/2 um: PHI rises in ~60 ps into ~15 fF} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPG2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=PHI}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=PG}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {MNG1 W=1 L=0.15: CLK high: PHI low, reset} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNG1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=PHI}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MNG2 W=1 L=0.15: EN = 0: PHI low} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNG2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=PHI}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {MT W=4 L=0.15: tail, decides on CLK fall} 840 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=TL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=PHI}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {M1 W=1 L=0.15: input pair, small for kickback (2/0.3 um kicked 60 fF by 100 mV p-p); ~14 mV sigma offset cancels in its pair} 1040 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=X1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=TL}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {M2 W=1 L=0.15: input pair, as M1} 1240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=X2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=TL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {MN3 W=1 L=0.15: latch, OP falls first when INP > INN} 1440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=OP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=ON}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=X1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {MN4 W=1 L=0.15: latch} 40 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=ON}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=OP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=X2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
T {MP3 W=1 L=0.15: latch} 240 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l37 lab=OP}
C {devices/lab_pin.sym} 180 300 0 0 {name=l38 lab=ON}
C {devices/lab_pin.sym} 220 270 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 220 300 0 0 {name=l40 lab=VDD}
T {MP4 W=1 L=0.15: latch} 440 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l41 lab=ON}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=OP}
C {devices/lab_pin.sym} 420 270 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 420 300 0 0 {name=l44 lab=VDD}
T {MR1 W=1 L=0.15: reset while CLK high} 640 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l45 lab=OP}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=PHI}
C {devices/lab_pin.sym} 620 270 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=VDD}
T {MR2 W=1 L=0.15: reset} 840 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l49 lab=ON}
C {devices/lab_pin.sym} 780 300 0 0 {name=l50 lab=PHI}
C {devices/lab_pin.sym} 820 270 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l52 lab=VDD}
T {MR3 W=0.5 L=0.15: inner node reset: no memory} 1040 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l53 lab=X1}
C {devices/lab_pin.sym} 980 300 0 0 {name=l54 lab=PHI}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l56 lab=VDD}
T {MR4 W=0.5 L=0.15: reset} 1240 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l57 lab=X2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 lab=PHI}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l60 lab=VDD}
T {MLP1 W=1 L=0.15: NAND SR latch: 1 when OP fell, held through reset} 1440 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MLP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l61 lab=Q}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l62 lab=OP}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l64 lab=VDD}
T {MLP2 W=1 L=0.15: latch} 40 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=QB}
C {devices/lab_pin.sym} 20 570 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=VDD}
T {MLN1 W=1 L=0.15: latch} 240 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MLN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l69 lab=Q}
C {devices/lab_pin.sym} 180 600 0 0 {name=l70 lab=OP}
C {devices/lab_pin.sym} 220 630 0 0 {name=l71 lab=LA}
C {devices/lab_pin.sym} 220 600 0 0 {name=l72 lab=VSS}
T {MLN2 W=1 L=0.15: latch} 440 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MLN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l73 lab=LA}
C {devices/lab_pin.sym} 380 600 0 0 {name=l74 lab=QB}
C {devices/lab_pin.sym} 420 630 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l76 lab=VSS}
T {MLP3 W=1 L=0.15: latch, other side} 640 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MLP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l77 lab=QB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l78 lab=ON}
C {devices/lab_pin.sym} 620 570 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 0 {name=l80 lab=VDD}
T {MLP4 W=1 L=0.15: latch} 840 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MLP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l81 lab=QB}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 820 570 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 lab=VDD}
T {MLN3 W=1 L=0.15: latch} 1040 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MLN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l85 lab=QB}
C {devices/lab_pin.sym} 980 600 0 0 {name=l86 lab=ON}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l87 lab=LB}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l88 lab=VSS}
T {MLN4 W=1 L=0.15: latch} 1240 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MLN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l89 lab=LB}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l92 lab=VSS}
T {MB1 W=1 L=0.15: buffer, one small gate on the latch} 1440 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l93 lab=CB}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l94 lab=Q}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l96 lab=VDD}
T {MB2 W=0.5 L=0.15: buffer} 40 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MB2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l97 lab=CB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 20 930 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
T {MB3 W=4 L=0.15: CMP driver, ~20 fF wire rail to rail} 240 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MB3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l101 lab=CMP}
C {devices/lab_pin.sym} 180 900 0 0 {name=l102 lab=CB}
C {devices/lab_pin.sym} 220 870 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 220 900 0 0 {name=l104 lab=VDD}
T {MB4 W=2 L=0.15: p 2x n} 440 945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MB4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l105 lab=CMP}
C {devices/lab_pin.sym} 380 900 0 0 {name=l106 lab=CB}
C {devices/lab_pin.sym} 420 930 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 0 {name=l108 lab=VSS}
