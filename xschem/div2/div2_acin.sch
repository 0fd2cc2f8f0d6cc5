v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=VCK}
C {devices/opin.sym} -600 -560 0 0 {name=p4 lab=CKP}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=CKN}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
T {14x14, ~400 fF: 5x gate load; 7x7 passed 0.6 of the swing} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=CKP}
T {as C1} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=INN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=CKN}
T {0.35x16, ~19 kohm: high-pass ~20 MHz} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R1 W=0.35 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=VCK}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=CKP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {as R1} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R2 W=0.35 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 lab=VCK}
C {devices/lab_pin.sym} 600 30 0 0 {name=l9 lab=CKN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=VSS}
