v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cpump_amp: replica amplifier, two parallel 5T pairs in unity gain, DUM follows CPOUT from 0.2 to 1.6 V} -400 -120 0 0 0.3 0.3 {}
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
T {MTN W=3.7 L=0.5 m=2: nfet-pair tail on NB, 1.43 times a DN unit each (28 uA): carries the amplifier above 0.8 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=dn1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CPOUT}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {MN1 W=4 L=0.5: nfet pair, + input on the diode side} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=DUM}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=DUM}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {MN2 W=4 L=0.5: nfet pair, - input is the output: unity gain} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=dn1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=dn1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {MP3 W=4 L=0.5: nfet pair load diode} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=dn1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=DUM}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {MP4 W=4 L=0.5: nfet pair load mirror, drives DUM} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MTP L=0.5 W=15.4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=tp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {MTP W=15.4 L=0.5 m=2: pfet-pair tail on PB, 1.43 times an UP unit each (28 uA): carries the amplifier below 1.0 V} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=tp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=CPOUT}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=dp1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=VDD}
T {MP1 W=8 L=0.5: pfet pair, + input on the diode side} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MP2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l29 lab=tp}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=DUM}
C {devices/lab_pin.sym} 320 280 0 0 {name=l31 lab=DUM}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=VDD}
T {MP2 W=8 L=0.5: pfet pair, - input is the output} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l33 lab=dp1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=dp1}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 250 0 0 {name=l36 lab=VSS}
T {MN3 W=2 L=0.5: pfet pair load diode} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l37 lab=DUM}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=dp1}
C {devices/lab_pin.sym} 920 280 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l40 lab=VSS}
T {MN4 W=2 L=0.5: pfet pair load mirror, drives DUM} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=CD model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l41 lab=DUM}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l42 lab=VSS}
T {CD W=29 L=29: 1.7 pF: holds DUM while one branch steers alone (60 fC in a 300 ps pulse: 35 mV)} 1240 290 0 0 0.2 0.2 {}
