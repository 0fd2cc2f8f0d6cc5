v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=X}
C {devices/opin.sym} -600 -720 0 0 {name=p2 lab=AVG}
C {devices/iopin.sym} -600 -640 0 0 {name=p3 lab=VSS}
T {R1 L=44.5: 50 kohm from the selected XOR node: the gates in its path (a few kohm) stay a small share, so X is averaged as driven (with 10 kohm the average read 28 taps high at ss_hot)} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=44.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=M}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {C1 W=5 L=5: 57 fF: with R1 2.9 ns; the 5 GHz ripple at M ~10 mV} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=M}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=VSS}
T {R2 L=8.5: 10 kohm; second pole: ripple at AVG well under a tap (5 mV)} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R2 L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l6 lab=M}
C {devices/lab_pin.sym} 400 30 0 0 {name=l7 lab=AVG}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
T {C2 W=5 L=5: 57 fF; a SEL step settles in ~7 ns time constants, well within the 6 SETTLE cycles (60 ns)} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=AVG}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=VSS}
