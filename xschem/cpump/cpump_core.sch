v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UP and DN banks, 70..210 uA} -400 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=DNB}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=PB}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=PCAS}
C {devices/ipin.sym} -400 360 0 0 {name=p7 lab=NB}
C {devices/ipin.sym} -400 420 0 0 {name=p8 lab=NCAS}
C {devices/ipin.sym} -400 480 0 0 {name=p9 lab=PON}
C {devices/ipin.sym} -400 540 0 0 {name=p10 lab=PONB}
C {devices/ipin.sym} -400 600 0 0 {name=p11 lab=K2}
C {devices/ipin.sym} -400 660 0 0 {name=p12 lab=K1}
C {devices/ipin.sym} -400 720 0 0 {name=p13 lab=K0}
C {devices/ipin.sym} -400 780 0 0 {name=p14 lab=K2B}
C {devices/ipin.sym} -400 840 0 0 {name=p15 lab=K1B}
C {devices/ipin.sym} -400 900 0 0 {name=p16 lab=K0B}
C {devices/iopin.sym} -400 960 0 0 {name=p17 lab=CPOUT}
C {devices/iopin.sym} -400 1020 0 0 {name=p18 lab=DUM}
C {devices/iopin.sym} -400 1080 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -400 1140 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPWF L=0.15 W=2.8 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PONB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=paF}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 2.8: under 10 mV, fixed 7 units} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPSF L=0.5 W=11 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=paF}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=pbF}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {W 11 L 0.5: VOV 0.12 V, fixed 7 units} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPCF L=0.5 W=11 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=pbF}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=PCAS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=PC}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {UP cascode, fixed 7 units} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNWF L=0.15 W=0.7 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=naF}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=PON}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {leg switch, fixed 7 units} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNSF L=0.5 W=2.65 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=nbF}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=naF}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {DN source, fixed 7 units} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNCF L=0.5 W=2.65 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=NC}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=NCAS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=nbF}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {DN cascode, fixed 7 units} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPW2 L=0.15 W=2.8 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=K2B}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=pa2}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=VDD}
T {UP switch, ICP2 8 units} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MPS2 L=0.5 W=11 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l29 lab=pa2}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 320 280 0 0 {name=l31 lab=pb2}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=VDD}
T {UP source, ICP2 8 units} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MPC2 L=0.5 W=11 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l33 lab=pb2}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=PCAS}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=PC}
C {devices/lab_pin.sym} 620 250 0 0 {name=l36 lab=VDD}
T {UP cascode, ICP2 8 units} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MNW2 L=0.15 W=0.7 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l37 lab=na2}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=K2}
C {devices/lab_pin.sym} 920 280 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l40 lab=VSS}
T {DN switch, ICP2 8 units} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNS2 L=0.5 W=2.65 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 lab=nb2}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 lab=NB}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 lab=na2}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 lab=VSS}
T {DN source, ICP2 8 units} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MNC2 L=0.5 W=2.65 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l45 lab=NC}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 lab=NCAS}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l47 lab=nb2}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l48 lab=VSS}
T {DN cascode, ICP2 8 units} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPW1 L=0.15 W=2.8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=K1B}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 lab=pa1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=VDD}
T {UP switch, ICP1 4 units} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPS1 L=0.5 W=11 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l53 lab=pa1}
C {devices/lab_pin.sym} 280 500 0 0 {name=l54 lab=PB}
C {devices/lab_pin.sym} 320 530 0 0 {name=l55 lab=pb1}
C {devices/lab_pin.sym} 320 500 0 0 {name=l56 lab=VDD}
T {UP source, ICP1 4 units} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPC1 L=0.5 W=11 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l57 lab=pb1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 lab=PCAS}
C {devices/lab_pin.sym} 620 530 0 0 {name=l59 lab=PC}
C {devices/lab_pin.sym} 620 500 0 0 {name=l60 lab=VDD}
T {UP cascode, ICP1 4 units} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNW1 L=0.15 W=0.7 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l61 lab=na1}
C {devices/lab_pin.sym} 880 500 0 0 {name=l62 lab=K1}
C {devices/lab_pin.sym} 920 530 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l64 lab=VSS}
T {DN switch, ICP1 4 units} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNS1 L=0.5 W=2.65 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l65 lab=nb1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l66 lab=NB}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l67 lab=na1}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l68 lab=VSS}
T {DN source, ICP1 4 units} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MNC1 L=0.5 W=2.65 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l69 lab=NC}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l70 lab=NCAS}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l71 lab=nb1}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l72 lab=VSS}
T {DN cascode, ICP1 4 units} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MPW0 L=0.15 W=2.8 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 750 0 0 {name=l74 lab=K0B}
C {devices/lab_pin.sym} 20 780 0 0 {name=l75 lab=pa0}
C {devices/lab_pin.sym} 20 750 0 0 {name=l76 lab=VDD}
T {UP switch, ICP0 2 units} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MPS0 L=0.5 W=11 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l77 lab=pa0}
C {devices/lab_pin.sym} 280 750 0 0 {name=l78 lab=PB}
C {devices/lab_pin.sym} 320 780 0 0 {name=l79 lab=pb0}
C {devices/lab_pin.sym} 320 750 0 0 {name=l80 lab=VDD}
T {UP source, ICP0 2 units} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MPC0 L=0.5 W=11 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l81 lab=pb0}
C {devices/lab_pin.sym} 580 750 0 0 {name=l82 lab=PCAS}
C {devices/lab_pin.sym} 620 780 0 0 {name=l83 lab=PC}
C {devices/lab_pin.sym} 620 750 0 0 {name=l84 lab=VDD}
T {UP cascode, ICP0 2 units} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MNW0 L=0.15 W=0.7 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l85 lab=na0}
C {devices/lab_pin.sym} 880 750 0 0 {name=l86 lab=K0}
C {devices/lab_pin.sym} 920 780 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 920 750 0 0 {name=l88 lab=VSS}
T {DN switch, ICP0 2 units} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MNS0 L=0.5 W=2.65 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l89 lab=nb0}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l90 lab=NB}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l91 lab=na0}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l92 lab=VSS}
T {DN source, ICP0 2 units} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MNC0 L=0.5 W=2.65 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l93 lab=NC}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l94 lab=NCAS}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l95 lab=nb0}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l96 lab=VSS}
T {DN cascode, ICP0 2 units} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MUP L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l97 lab=PC}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 lab=UPB}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l99 lab=CPOUT}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDD}
T {W 16: 210 uA at 20 mV} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MUPD L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l101 lab=PC}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l102 lab=UP}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l103 lab=DUM}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l104 lab=VDD}
T {dummy side, as MUP} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MDN L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l105 lab=CPOUT}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l106 lab=DN}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l107 lab=NC}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l108 lab=VSS}
T {W 6: 210 uA at 20 mV} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MDND L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l109 lab=DUM}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l110 lab=DNB}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l111 lab=NC}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l112 lab=VSS}
T {dummy side, as MDN} 940 1040 0 0 0.2 0.2 {}
