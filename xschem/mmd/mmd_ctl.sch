v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=M0}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=M3}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=RSTN}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=CK}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=CKP}
C {devices/opin.sym} -600 -400 0 0 {name=p6 lab=FDIV}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -240 0 0 {name=p8 lab=VSS}
T {M3 inverter} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=M3B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=M3}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {M3 inverter} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=M3B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=M3}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {RSTN inverter} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=RSTNB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=RSTN}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {RSTN inverter} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=RSTNB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=RSTN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {CK gate, reset only} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=N1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=RSTNB}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
T {nand pull-up} 1040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=N1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {nand pull-down} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN7 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=N1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=RSTNB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=NC2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {nand pull-down, small CK load} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN8 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=NC2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {CKP, M3 or CK in reset} 40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=CKP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=M3B}
C {devices/lab_pin.sym} 20 170 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {nand pull-up} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l37 lab=CKP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=N1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=VDD}
T {W 1: 4 P bits, 8 fF} 440 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 lab=CKP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=M3B}
C {devices/lab_pin.sym} 420 230 0 0 {name=l43 lab=NC}
C {devices/lab_pin.sym} 420 200 0 0 {name=l44 lab=VSS}
T {nand pull-down} 640 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l45 lab=NC}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=N1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l48 lab=VSS}
T {FDIV buffer, light on cell 0} 840 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l49 lab=M0B}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=M0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l52 lab=VDD}
T {FDIV buffer, light on cell 0} 1040 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l53 lab=M0B}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 lab=M0}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l56 lab=VSS}
T {W 2: PFD and MASH clock, 20 fF} 1240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l57 lab=FDIV}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=M0B}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l60 lab=VDD}
T {W 1: PFD and MASH clock, 20 fF} 1440 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 lab=FDIV}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=M0B}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 lab=VSS}
