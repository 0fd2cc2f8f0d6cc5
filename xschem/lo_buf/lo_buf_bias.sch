v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -600 -720 0 0 {name=p2 lab=VB}
C {devices/iopin.sym} -600 -640 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p4 lab=VSS}
T {W 0.84: EN inverter} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 0.42: EN inverter} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {W 2: reference switch, a few mV at 43 uA} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=RT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {0.69x40, ~22 kohm: 43 uA reference} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R1 W=0.69 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=RT}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=VB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=VSS}
T {W 4 L 0.5: mirror diode, tail unit; L for matching} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l16 lab=VB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=VB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 lab=VSS}
T {W 0.42: tails off at EN low} 1040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l20 lab=VB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l23 lab=VSS}
