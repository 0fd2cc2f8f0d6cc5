v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=M0}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=M3}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=RSTN}
C {devices/opin.sym} -600 -560 0 0 {name=p4 lab=CKP}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=FDIV}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=VSS}
T {MP1 W=0.84: M3 inverted for the NAND} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=M3B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=M3}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MN1 W=0.42: M3 inverted for the NAND} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=M3B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=M3}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {MP2 W=1: CKP = M3 + NOT(RSTN): P loads at M3 rise and at reset} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=CKP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=M3B}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {MP3 W=1: NAND pull-up} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=CKP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=RSTN}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {MN2 W=1: NAND pull-down, drives 4 P bits (~8 fF)} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=CKP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=M3B}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=NC}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {MN3 W=1: NAND pull-down} 1040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=NC}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=RSTN}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {MP4 W=0.84: FDIV buffer, small load on cell 0} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=M0B}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=M0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
T {MN4 W=0.42: FDIV buffer, small load on cell 0} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=M0B}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=M0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {MP5 W=2: FDIV buffer drives the PFD and the MASH clock (~20 fF)} 40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=FDIV}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=M0B}
C {devices/lab_pin.sym} 20 170 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {MN5 W=1: FDIV buffer drives the PFD and the MASH clock (~20 fF)} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l37 lab=FDIV}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=M0B}
C {devices/lab_pin.sym} 220 230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=VSS}
