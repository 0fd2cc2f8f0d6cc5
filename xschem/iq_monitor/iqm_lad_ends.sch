v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=ENB}
C {devices/iopin.sym} -600 -640 0 0 {name=p3 lab=LB}
C {devices/iopin.sym} -600 -560 0 0 {name=p4 lab=LT}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
T {MPT W=20 L=0.15: EN = 0 opens the ladder: leakage only; ~100 ohm, 1 % of an end, equal to MNB so the taps stay centred} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPT L=0.15 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=XT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {RT L=10.72: 148 units (11.7 kohm): 148 units over this end read 1.004 at tt, 1.021 at ss_hot, 0.989 at ff_cold (the models): the ladder gain within 2 %; narrow, ~3 fF, where a wide end (the first cut, 5p73 L 399) put 270 fF on the ladder and a tap took 4 ns to settle} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=RT L=10.72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=XT}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=LT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=VSS}
T {RB L=10.72: 148 units, as RT: V(TAP) = VDD x (148 + TAP) / 360} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RB L=10.72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l8 lab=LB}
C {devices/lab_pin.sym} 400 30 0 0 {name=l9 lab=XB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=VSS}
T {MNB W=8 L=0.15: EN = 0 opens the ladder; ~100 ohm like MPT} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=XB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=EN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
