v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REF delay, 1.5 ns} -400 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.75 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=r1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {L 0.75: six stages, 1.5 ns} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN0 L=0.75 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=r1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {L 0.75: six stages, 1.5 ns} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 L=0.75 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=r1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=r2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {L 0.75: six stages, 1.5 ns} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN1 L=0.75 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=r2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=r1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {L 0.75: six stages, 1.5 ns} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 L=0.75 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=r2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=r3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {L 0.75: six stages, 1.5 ns} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2 L=0.75 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=r3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=r2}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {L 0.75: six stages, 1.5 ns} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP3 L=0.75 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=r3}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=r4}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=VDD}
T {L 0.75: six stages, 1.5 ns} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN3 L=0.75 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l29 lab=r4}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=r3}
C {devices/lab_pin.sym} 320 280 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=VSS}
T {L 0.75: six stages, 1.5 ns} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MP4 L=0.75 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=r4}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=r5}
C {devices/lab_pin.sym} 620 250 0 0 {name=l36 lab=VDD}
T {L 0.75: six stages, 1.5 ns} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN4 L=0.75 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l37 lab=r5}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=r4}
C {devices/lab_pin.sym} 920 280 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l40 lab=VSS}
T {L 0.75: six stages, 1.5 ns} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 lab=r5}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 lab=Y}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 lab=VDD}
T {W 2: fast edge to the lock detector} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l45 lab=Y}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 lab=r5}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l48 lab=VSS}
T {output stage} 1540 290 0 0 0.2 0.2 {}
