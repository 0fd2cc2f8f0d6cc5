v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump bias, self-biased cascodes} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=ENB}
C {devices/opin.sym} -400 180 0 0 {name=p4 lab=PB}
C {devices/opin.sym} -400 240 0 0 {name=p5 lab=NB}
C {devices/opin.sym} -400 300 0 0 {name=p6 lab=NCAS}
C {devices/iopin.sym} -400 360 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 420 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRSW L=0.15 W=2.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=r_a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 2.8: drop as the pump legs} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MRS L=0.5 W=11 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=r_a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=r_b}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {unit source, 10 uA} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MRC L=0.5 W=11 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=r_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=PB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {unit cascode} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=RPC L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=VDD}
T {28.8k: 0.25 V on the sources} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MNSW L=0.15 W=2.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=n_a}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 lab=VDD}
T {leg switch, as UP bank} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MNPS L=0.5 W=11 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l20 lab=n_a}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=PB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=n_b}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l23 lab=VDD}
T {UP unit for the DN reference} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MNPC L=0.5 W=11 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 lab=n_b}
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 lab=IBIAS}
C {devices/lab_pin.sym} 20 280 0 0 {name=l26 lab=NCAS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=VDD}
T {UP unit cascode} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 250 0 0 {name=RNC L=22.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l28 lab=NCAS}
C {devices/lab_pin.sym} 300 280 0 0 {name=l29 lab=NB}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=VSS}
T {23k: NCAS 0.23 V over NB} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MNC L=0.5 W=2.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l31 lab=NB}
C {devices/lab_pin.sym} 580 250 0 0 {name=l32 lab=NCAS}
C {devices/lab_pin.sym} 620 280 0 0 {name=l33 lab=n_c}
C {devices/lab_pin.sym} 620 250 0 0 {name=l34 lab=VSS}
T {unit DN cascode} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MNS L=0.5 W=2.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l35 lab=n_c}
C {devices/lab_pin.sym} 880 250 0 0 {name=l36 lab=NB}
C {devices/lab_pin.sym} 920 280 0 0 {name=l37 lab=n_d}
C {devices/lab_pin.sym} 920 250 0 0 {name=l38 lab=VSS}
T {unit DN source} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNSWN L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l39 lab=n_d}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l40 lab=EN}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l42 lab=VSS}
T {unit DN leg switch} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MKP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l44 lab=EN}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l45 lab=PB}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l46 lab=VDD}
T {off, PB to VDD} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MKC L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l48 lab=EN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l49 lab=IBIAS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l50 lab=VDD}
T {off, cascode to VDD} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MKN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l51 lab=NB}
C {devices/lab_pin.sym} 280 500 0 0 {name=l52 lab=ENB}
C {devices/lab_pin.sym} 320 530 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l54 lab=VSS}
T {off, NB to VSS} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MKNC L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l55 lab=NCAS}
C {devices/lab_pin.sym} 580 500 0 0 {name=l56 lab=ENB}
C {devices/lab_pin.sym} 620 530 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l58 lab=VSS}
T {off, nfet cascode to VSS} 640 540 0 0 0.2 0.2 {}
