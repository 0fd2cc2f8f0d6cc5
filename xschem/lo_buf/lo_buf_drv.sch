v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=A}
C {devices/opin.sym} -600 -720 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -600 -640 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p4 lab=VSS}
T {MP1 W=20: drives the 150 fF mixer load and 21 fF of line, edges ~120 ps at tt; the load's C V^2 f (5.4 mW for the four) is most of lo_buf's power, and 32/10 spent 0.3 mW more on its own gates; p 3.2x n: its trip sits above the lvt converter level; one stage, fed by the converter's second stage (a further stage added its own delay spread)} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MN1 W=6.25: drives the mixer load} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=6.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
