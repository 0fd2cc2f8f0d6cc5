v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -600 -720 0 0 {name=p2 lab=VB}
C {devices/opin.sym} -600 -640 0 0 {name=p3 lab=VCK}
C {devices/iopin.sym} -600 -560 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=VSS}
T {W 1: EN inverter} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 0.5: EN inverter} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {W 4: reference switch, 30 mV at 0.1 mA} 440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=RT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {0.35x18, ~23 kohm: 45 uA reference} 640 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R1 W=0.35 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=RT}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=VB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=VSS}
T {W 2 L 0.3: mirror diode, half a 4/0.3 tail unit} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l16 lab=VB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=VB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 lab=VSS}
T {W 0.5: tails off at EN low} 1040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l20 lab=VB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l23 lab=VSS}
T {W 1: divider switch} 1240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l24 lab=RC}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=ENB}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l27 lab=VDD}
T {0.35x10, 12 kohm: VCK ~1.28 V, tail headroom at ss_hot} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=R2 W=0.35 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l28 lab=RC}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l29 lab=VCK}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=VSS}
T {0.35x31, 36 kohm: divider lower} 40 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R3 W=0.35 L=31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l31 lab=VCK}
C {devices/lab_pin.sym} 0 230 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l33 lab=VSS}
T {10x10, 200 fF: VCK quiet under the clock} 240 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l34 lab=VCK}
C {devices/lab_pin.sym} 200 230 0 0 {name=l35 lab=VSS}
