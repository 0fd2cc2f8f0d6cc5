v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=LO}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -600 -640 0 0 {name=p3 lab=L}
C {devices/iopin.sym} -600 -560 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=VSS}
T {MP1 W=6 L=0.15: LO gate 6 p + 3 n um (~12 fF), alike on all lines; p 6 against the n stack for a few ps on the ~110 ps LO edge} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=LB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=LO}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MP2 W=1 L=0.15: EN = 0 holds LB and L high} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=LB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {MN1 W=3 L=0.15: LO on the output side of the stack} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=LB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=LO}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MN2 W=4 L=0.15: stack foot on static EN, wide: LO sets the pull-down} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {MP3 W=20 L=0.15: INV1, p 2.5x n, sized for INV2 (10/5 and 24/12 read 1.65 deg/deg at ss_hot)} 840 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 L=0.15 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=LT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=LB}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
T {MN3 W=8 L=0.15: INV1} 1040 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=LT}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=LB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {MP4 W=60 L=0.15: INV2: four XOR inputs, their nodes and a TSPC clock; p 3x n, even edges at ss_hot} 1240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=L}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=LT}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
T {MN4 W=20 L=0.15: INV2} 1440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN4 L=0.15 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=L}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=LT}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
