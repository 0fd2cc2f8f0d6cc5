v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=CPOUT}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=VTUNE}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=27.3 L=27.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=CPOUT}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {3.0 pF: C2/C1 20} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R2 L=17.12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=CPOUT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=R2C2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=VSS}
T {18k: zero at 149 kHz} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=29 L=29 MF=35 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l6 lab=R2C2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=VSS}
T {59.5 pF: integrating} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R3 L=4.058 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l8 lab=CPOUT}
C {devices/lab_pin.sym} 900 30 0 0 {name=l9 lab=VTUNE}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=VSS}
T {5k: pole at 21 MHz} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C3 model=cap_mim_m3_1 W=27.3 L=27.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=VTUNE}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=VSS}
T {1.5 pF: third pole} 1240 40 0 0 0.2 0.2 {}
