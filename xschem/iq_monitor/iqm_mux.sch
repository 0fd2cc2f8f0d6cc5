v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=I0}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=I1}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=SB}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=VSS}
T {MN0 W=2 L=0.15: S = 0 passes I0 (XOR); ~1 kohm with MP0 at mid-rail} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=I0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MP0 W=4 L=0.15: as MN0, pfet} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=S}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=I0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {MN1 W=2 L=0.15: S = 1 passes I1 (XNOR)} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=I1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MP1 W=4 L=0.15: as MN1, pfet} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=SB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=I1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
