v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -600 -640 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -600 -560 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=VSS}
T {stage-1 clock, P once a cycle} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=PXA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {stage-1 nand pull-up} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=XA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=PXA}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {nand pull-down} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNA1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=XA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {stage-2 precharge} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPA5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=YA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=CK}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {stage-2 evaluate} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNA5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=YA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=XA}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=NYA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {stage-2 clock foot} 1040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNA6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=NYA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {output pull-up} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPA6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=QB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=YA}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
T {output clock gate} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNA7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=QB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=NOA}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {output pull-down} 40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=NOA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=YA}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
T {Q to one swallow nand} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPQ L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l37 lab=Q}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=QB}
C {devices/lab_pin.sym} 220 170 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=VDD}
T {Q to one swallow nand} 440 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNQ L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 lab=Q}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=QB}
C {devices/lab_pin.sym} 420 230 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l44 lab=VSS}
