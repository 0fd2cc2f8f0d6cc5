v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -600 -640 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -600 -560 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=VB}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=VSS}
T {W 8 lvt: limiting pair, dc on div2, one decision for i and q} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=T}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {as MN1; 4 and 12 um read alike} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=T}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {W 4 L 0.5 x7: tail, 7x the diode, 0.30 mA tt} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT L=0.5 W=4 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=T}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=VB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {1.41x7.1, ~1.95 kohm: 0.59 V a side at 0.30 mA} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R1 W=1.41 L=7.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=VSS}
T {as R1} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=R2 W=1.41 L=7.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 800 30 0 0 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=VSS}
