v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} -600 -560 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
T {MP1 W=1.5 L=0.15: stage 1, D = Q; 2-stack p 1.5 um for 2.48 GHz at ss_hot} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=A1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=Q}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MP2 W=1.5 L=0.15: stage 1 clock} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=X1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=A1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {MN1 W=0.84 L=0.15: stage 1 pull-down} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=X1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MP3 W=1.5 L=0.15: stage 2 precharge, CK low} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=X2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=CK}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {MPR W=0.42 L=0.15: EN = 0 holds X2 high} 840 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=X2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
T {MN2 W=1.5 L=0.15: stage 2 evaluate on CK rise; 3-stack n 1.5 um} 1040 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=X2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=X1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=B1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {MN3 W=1.5 L=0.15: stage 2 clock foot} 1240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=B1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=CK}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=B2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {MNR W=1.5 L=0.15: EN foot: MPR does not fight the stack} 1440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNR L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=B2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {MP4 W=1.5 L=0.15: stage 3 pull-up, Q toggles on CK rise} 40 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 lab=Q}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=X2}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
T {MN4 W=1.5 L=0.15: stage 3 pull-down} 240 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN4 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l37 lab=Q}
C {devices/lab_pin.sym} 180 300 0 0 {name=l38 lab=X2}
C {devices/lab_pin.sym} 220 330 0 0 {name=l39 lab=B3}
C {devices/lab_pin.sym} 220 300 0 0 {name=l40 lab=VSS}
T {MN5 W=1.5 L=0.15: stage 3 clock foot} 440 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l41 lab=B3}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=CK}
C {devices/lab_pin.sym} 420 330 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l44 lab=VSS}
T {MNQ W=0.42 L=0.15: EN = 0 holds Q low} 640 345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNQ L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 lab=Q}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 620 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=VSS}
