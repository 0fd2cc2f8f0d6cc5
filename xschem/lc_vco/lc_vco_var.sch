v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP1 model=cap_mim_m3_1 W=8.92 L=8.92 MF=1 spiceprefix=X}
T {165 fF: slice share, gain under 120 MHz/V} 60 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=YP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CCN1 model=cap_mim_m3_1 W=8.92 L=8.92 MF=1 spiceprefix=X}
T {as CCP} 460 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=OUTN}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=YN1}
C {sky130_fd_pr/cap_var_lvt.sym} 800 0 0 0 {name=CVP1 model=cap_var_lvt W=5 L=0.18 VM=3 spiceprefix=X}
T {9 units, 28..80 fF} 860 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l5 lab=YP1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 lab=VTUNE}
C {devices/lab_pin.sym} 760 20 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 0 0 0 {name=CVN1 model=cap_var_lvt W=5 L=0.18 VM=3 spiceprefix=X}
T {as CVP} 1260 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l8 lab=YN1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l9 lab=VTUNE}
C {devices/lab_pin.sym} 1160 20 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RBP1 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
T {13k: 5 ns settling, under 2 % tank load} 1660 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l11 lab=YP1}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l12 lab=VB1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RBN1 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RBP} 2060 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l14 lab=YN1}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l15 lab=VB1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CCP2 model=cap_mim_m3_1 W=8.92 L=8.92 MF=1 spiceprefix=X}
T {as CCP1} 60 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=YP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CCN2 model=cap_mim_m3_1 W=8.92 L=8.92 MF=1 spiceprefix=X}
T {as CCP} 460 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 270 0 0 {name=l19 lab=OUTN}
C {devices/lab_pin.sym} 400 330 0 0 {name=l20 lab=YN2}
C {sky130_fd_pr/cap_var_lvt.sym} 800 300 0 0 {name=CVP2 model=cap_var_lvt W=5 L=0.18 VM=3 spiceprefix=X}
T {9 units, 28..80 fF} 860 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 270 0 0 {name=l21 lab=YP2}
C {devices/lab_pin.sym} 800 330 0 0 {name=l22 lab=VTUNE}
C {devices/lab_pin.sym} 760 320 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 300 0 0 {name=CVN2 model=cap_var_lvt W=5 L=0.18 VM=3 spiceprefix=X}
T {as CVP} 1260 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l24 lab=YN2}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l25 lab=VTUNE}
C {devices/lab_pin.sym} 1160 320 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 300 0 0 {name=RBP2 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
T {13k: 5 ns settling, under 2 % tank load} 1660 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l27 lab=YP2}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l28 lab=VB2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 300 0 0 {name=RBN2 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RBP} 2060 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l30 lab=YN2}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l31 lab=VB2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCP3 model=cap_mim_m3_1 W=8.92 L=8.92 MF=1 spiceprefix=X}
T {as CCP1} 60 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 0 630 0 0 {name=l34 lab=YP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CCN3 model=cap_mim_m3_1 W=8.92 L=8.92 MF=1 spiceprefix=X}
T {as CCP} 460 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 570 0 0 {name=l35 lab=OUTN}
C {devices/lab_pin.sym} 400 630 0 0 {name=l36 lab=YN3}
C {sky130_fd_pr/cap_var_lvt.sym} 800 600 0 0 {name=CVP3 model=cap_var_lvt W=5 L=0.18 VM=3 spiceprefix=X}
T {9 units, 28..80 fF} 860 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 570 0 0 {name=l37 lab=YP3}
C {devices/lab_pin.sym} 800 630 0 0 {name=l38 lab=VTUNE}
C {devices/lab_pin.sym} 760 620 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/cap_var_lvt.sym} 1200 600 0 0 {name=CVN3 model=cap_var_lvt W=5 L=0.18 VM=3 spiceprefix=X}
T {as CVP} 1260 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l40 lab=YN3}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l41 lab=VTUNE}
C {devices/lab_pin.sym} 1160 620 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 600 0 0 {name=RBP3 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
T {13k: 5 ns settling, under 2 % tank load} 1660 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l43 lab=YP3}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l44 lab=VB3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 600 0 0 {name=RBN3 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as RBP} 2060 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l46 lab=YN3}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l47 lab=VB3}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RL4 W=0.35 L=0.72 model=res_high_po_0p35 spiceprefix=X mult=1}
T {VB3 1.65 V} 60 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 870 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 0 930 0 0 {name=l50 lab=VB3}
C {devices/lab_pin.sym} -20 900 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 900 0 0 {name=RL3 W=0.35 L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
T {VB2 1.20 V, slice 2 at 0.9 V} 460 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 870 0 0 {name=l52 lab=VB3}
C {devices/lab_pin.sym} 400 930 0 0 {name=l53 lab=VB2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 900 0 0 {name=RL2 W=0.35 L=4.06 model=res_high_po_0p35 spiceprefix=X mult=1}
T {VB1 0.75 V, 0.45 V stagger} 860 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 870 0 0 {name=l55 lab=VB2}
C {devices/lab_pin.sym} 800 930 0 0 {name=l56 lab=VB1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 900 0 0 {name=RL1 W=0.35 L=7.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {90 uA ladder, 4k taps} 1260 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l58 lab=VB1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l60 lab=VSS}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VTUNE}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
