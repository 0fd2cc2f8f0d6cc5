v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica amplifier, DUM follows CPOUT} -400 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CPOUT}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=DUM}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=PB}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=NB}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTN L=0.5 W=3.7 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W 3.7: 28 uA tail, 1.43 DN units} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=dn1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CPOUT}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {nfet pair, + input} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=DUM}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=DUM}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {nfet pair, unity gain} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=dn1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=dn1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {load diode} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=dn1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=DUM}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {load mirror, drives DUM} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MTP L=0.5 W=15.4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=tp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {W 15.4: 28 uA tail, 1.43 UP units} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=tp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=CPOUT}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=dp1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=VDD}
T {pfet pair, + input} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MP2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l29 lab=tp}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=DUM}
C {devices/lab_pin.sym} 320 280 0 0 {name=l31 lab=DUM}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=VDD}
T {pfet pair, unity gain} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l33 lab=dp1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=dp1}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 250 0 0 {name=l36 lab=VSS}
T {load diode} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l37 lab=DUM}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=dp1}
C {devices/lab_pin.sym} 920 280 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l40 lab=VSS}
T {load mirror, drives DUM} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=CD model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l41 lab=DUM}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l42 lab=VSS}
T {1.7 pF: 35 mV for 60 fC} 1240 290 0 0 0.2 0.2 {}
