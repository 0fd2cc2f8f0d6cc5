v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matched true and complement} -400 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=Y}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=YB}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {true path inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=a1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {true path inverter} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPY L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=a1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {W 4: steering gates, 20 fF} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNY L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=a1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {steering driver} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=b1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {pass gate, one inverter delay} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MTP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=A}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=b1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {pass gate, pfet half} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=YB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=VDD}
T {complement driver, as MPY} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l29 lab=YB}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=b1}
C {devices/lab_pin.sym} 320 280 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=VSS}
T {complement driver} 340 290 0 0 0.2 0.2 {}
