v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -600 -640 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -600 -560 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=VSS}
T {17x17, ~0.6 pF: 10x the inverter input with Miller} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=G}
T {0.35x8, ~9 kohm: G at the trip point, 5 ns with C1} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R1 W=0.35 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=Z}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=G}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=VSS}
T {W 20: 8x first cut, i/q sigma 1.1 to 0.3 deg} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=Z}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=G}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l9 lab=VDD}
T {W 4.8 lvt: 8x first cut, same n/p ratio} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN1 L=0.15 W=4.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 lab=Z}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=G}
C {devices/lab_pin.sym} 620 30 0 0 {name=l12 lab=NF}
C {devices/lab_pin.sym} 620 0 0 0 {name=l13 lab=VSS}
T {W 10: EN foot, 2x MN1 for a small drop} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l14 lab=NF}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l17 lab=VSS}
T {W 0.42: Z high at EN low, Y low} 1040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 lab=Z}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l21 lab=VDD}
T {W 10: second stage, threshold for 49.9..55.8 % LO duty, full swing at ss -40 C} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l22 lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l23 lab=Z}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l25 lab=VDD}
T {W 3.2 lvt: second stage, threshold below the first stage's} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN4 L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l26 lab=Y}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l27 lab=Z}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l29 lab=VSS}
