v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=X}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=ENB}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=MID}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=AVG}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=VSS}
T {R1 L=19.13: 20 kohm XOR node load: gain 1.06 (1.16 at 5 kohm, 40 kohm no better)} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=XS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {MNE W=2 L=0.15: EN switch behind R1, ~500 ohm with MPE at mid-rail} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNE L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l4 lab=XS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=M}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=VSS}
T {MPE W=4 L=0.15: EN switch, pfet} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPE L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l8 lab=M}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=ENB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=XS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 lab=VDD}
T {C1 W=5.73 L=5.73: 75 fF: R1 C1 1.5 ns, 5x C2; poles ~1.8 and ~0.5 ns} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.73 L=5.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l12 lab=M}
C {devices/lab_pin.sym} 600 30 0 0 {name=l13 lab=VSS}
T {R2 L=49.3: 50 kohm: 0.75 ns with C2, ~1 mV p-p ripple} 840 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R2 L=49.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l14 lab=M}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=AVG}
C {devices/lab_pin.sym} 780 0 0 0 {name=l16 lab=VSS}
T {C2 W=2.56 L=2.56: 15 fF, small beside C1; kickback alike in XOR and XNOR} 1040 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.56 L=2.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l17 lab=AVG}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l18 lab=VSS}
T {MNP W=0.42 L=0.15: precharge to MID, minimum: leakage only} 1240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=M}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 lab=ENB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 lab=MID}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l22 lab=VSS}
