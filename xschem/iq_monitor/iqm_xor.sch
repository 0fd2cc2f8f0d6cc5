v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=AB}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=BB}
C {devices/opin.sym} -600 -320 0 0 {name=p7 lab=XB}
C {devices/iopin.sym} -600 -240 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=VSS}
T {MN1 W=1 L=0.15: A = 0 passes B, ~1.5 kohm with MP1; small: gain 1.33 at ss_hot (1.44 at n 2 / p 6)} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=XB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=AB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MP1 W=3 L=0.15: pfet, p 3x n: even edges (p 2x n peaked 0.2 V short)} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=XB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {MN2 W=1 L=0.15: A = 1 passes BB} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=XB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=BB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MP2 W=3 L=0.15: pfet} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=XB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=AB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=BB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {MN3 W=1 L=0.15: B = 0 passes A, mirror of MN1 (one-sided: 17 degrees A/B apart at ss_hot)} 840 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=XB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=BB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {MP3 W=3 L=0.15: pfet} 1040 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=XB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=A}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {MN4 W=1 L=0.15: B = 1 passes AB} 1240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=XB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=AB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {MP4 W=3 L=0.15: pfet} 1440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP4 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 lab=XB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=BB}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l31 lab=AB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VDD}
