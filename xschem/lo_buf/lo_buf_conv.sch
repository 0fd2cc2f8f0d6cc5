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
T {C1 7x7: ~100 fF coupling, ~10x the inverter input with its Miller part} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=G}
T {R1 0.35x45: ~51 kOhm feedback, biases G at the trip point (duty 50 %)} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R1 W=0.35 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=Z}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=G}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=VSS}
T {MP1 W=2.5: self-biased gain stage; lvt n and a wide p put both in strong inversion at the ~0.8 V trip (a 0.42/0.84 svt pair gave a gain of 1.5 at 2.48 GHz)} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=Z}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=G}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l9 lab=VDD}
T {MN1 W=0.6 lvt: self-biased gain stage; lvt n and a wide p put both in strong inversion at the ~0.8 V trip (a 0.42/0.84 svt pair gave a gain of 1.5 at 2.48 GHz)} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 lab=Z}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=G}
C {devices/lab_pin.sym} 620 30 0 0 {name=l12 lab=NF}
C {devices/lab_pin.sym} 620 0 0 0 {name=l13 lab=VSS}
T {MN2 W=2: foot, EN=0 stops the bias current; 5x MN1 so the trip point moves < 20 mV} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l14 lab=NF}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l17 lab=VSS}
T {MP3 W=0.42: EN=0 holds Z high, so Y sits low} 1040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 lab=Z}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l21 lab=VDD}
T {MP4 W=2.5: second stage, the same devices as the first: same trip point at every corner, duty kept} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l22 lab=W2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l23 lab=Z}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l25 lab=VDD}
T {MN4 W=0.6 lvt: second stage, the same devices as the first: same trip point at every corner, duty kept} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN4 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l26 lab=W2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l27 lab=Z}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l29 lab=VSS}
T {MP5 W=5: third stage, same n/p ratio, 2x: rail-to-rail Y at ss (two stages left Y short of the rails)} 40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP5 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} -20 200 0 0 {name=l31 lab=W2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l33 lab=VDD}
T {MN5 W=1.2 lvt: third stage, same n/p ratio, 2x: rail-to-rail Y at ss (two stages left Y short of the rails)} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MN5 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 180 200 0 0 {name=l35 lab=W2}
C {devices/lab_pin.sym} 220 230 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l37 lab=VSS}
