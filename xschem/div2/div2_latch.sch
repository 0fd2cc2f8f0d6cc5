v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=DP}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=DN}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=CKN}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=VB}
C {devices/opin.sym} -600 -400 0 0 {name=p6 lab=QP}
C {devices/opin.sym} -600 -320 0 0 {name=p7 lab=QN}
C {devices/iopin.sym} -600 -240 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=VSS}
T {2.85x5.5, ~750 ohm: 1.25 Vpp tt, 0.88 ss_hot 4.98 GHz} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R1 W=2.85 L=5.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=QP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {as R1} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 0 0 0 {name=R2 W=2.85 L=5.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=QN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
T {W 4 L 0.3 x3 lvt: track pair, 4x first-cut area; nf 1} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=0.3 W=4 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=QN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=DP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=T1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=VSS}
T {as M1} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.3 W=4 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=QP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=DN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=T1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
T {W 4 L 0.3 x3 lvt: hold pair, gm R > 1} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=0.3 W=4 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l15 lab=QN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l16 lab=QP}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=T2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=VSS}
T {as M3} 1040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M4 L=0.3 W=4 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 lab=QP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=QN}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=T2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=VSS}
T {W 4 x4 lvt: clock switch, most of the i/q mismatch} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=T1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l24 lab=CKP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=TL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l26 lab=VSS}
T {as M5} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M6 L=0.15 W=4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l27 lab=T2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l28 lab=CKN}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 lab=TL}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 lab=VSS}
T {W 4 L 0.3 x11: tail, 22x the diode, 0.98 mA tt} 40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.3 W=4 nf=1 mult=11 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l31 lab=TL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 lab=VB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l34 lab=VSS}
