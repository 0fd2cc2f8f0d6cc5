v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 nH differential} 40 -120 0 0 0.2 0.2 {}
T {3.68 ohm: Q 10 at 4.88 GHz} 40 -20 0 0 0.2 0.2 {}
T {40 fF: winding and underpass} 140 60 0 0 0.2 0.2 {}
C {devices/ind.sym} 0 -100 0 0 {name=L1 m=1 value=1.2n}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=MID}
C {devices/res.sym} 0 0 0 0 {name=R1 m=1 value=3.68}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=MID}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 lab=B}
C {devices/capa.sym} 100 100 0 0 {name=C1 m=1 value=40f}
C {devices/lab_pin.sym} 100 70 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 100 130 0 0 {name=l6 lab=VSS}
C {devices/capa.sym} 200 100 0 0 {name=C2 m=1 value=40f}
C {devices/lab_pin.sym} 200 70 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 200 130 0 0 {name=l8 lab=VSS}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -50 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -200 0 0 0 {name=p3 lab=VSS}
