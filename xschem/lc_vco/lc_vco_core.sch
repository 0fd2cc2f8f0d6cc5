v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.3 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W 80 L 0.3: flicker, 1.2 Vpp at ss_hot} 60 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=SN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2 L=0.3 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as MN1} 460 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=SN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP1 L=0.35 W=128 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L 0.35 lvt: least L, body on SP} 860 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=SP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=OUTN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=SP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP2 L=0.35 W=128 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as MP1} 1260 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=SP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=OUTN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=SP}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=SP}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=SN}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
