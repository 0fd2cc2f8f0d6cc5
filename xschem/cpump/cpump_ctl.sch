v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump control decode} -400 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=VT_HOLD}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=ICP2}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=ICP1}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=ICP0}
C {devices/opin.sym} -400 300 0 0 {name=p6 lab=ENB}
C {devices/opin.sym} -400 360 0 0 {name=p7 lab=PON}
C {devices/opin.sym} -400 420 0 0 {name=p8 lab=PONB}
C {devices/opin.sym} -400 480 0 0 {name=p9 lab=PARK}
C {devices/opin.sym} -400 540 0 0 {name=p10 lab=PARKB}
C {devices/opin.sym} -400 600 0 0 {name=p11 lab=K2}
C {devices/opin.sym} -400 660 0 0 {name=p12 lab=K1}
C {devices/opin.sym} -400 720 0 0 {name=p13 lab=K0}
C {devices/opin.sym} -400 780 0 0 {name=p14 lab=K2B}
C {devices/opin.sym} -400 840 0 0 {name=p15 lab=K1B}
C {devices/opin.sym} -400 900 0 0 {name=p16 lab=K0B}
C {devices/iopin.sym} -400 960 0 0 {name=p17 lab=VDD}
C {devices/iopin.sym} -400 1020 0 0 {name=p18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPENB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {static inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNENB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {static inverter} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPVTB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=VT_HOLD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VTB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {static inverter} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNVTB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VTB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=VT_HOLD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {static inverter} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPAPON L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=xPON}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {pump on, series pull-up} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPBPON L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=xPON}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=VT_HOLD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=PON}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {pump on, series pull-up} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNAPON L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=PON}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=VSS}
T {pump on} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MNBPON L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l29 lab=PON}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=VT_HOLD}
C {devices/lab_pin.sym} 320 280 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=VSS}
T {pump on} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MPPONB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=PON}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=PONB}
C {devices/lab_pin.sym} 620 250 0 0 {name=l36 lab=VDD}
T {pump on complement} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MNPONB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l37 lab=PONB}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=PON}
C {devices/lab_pin.sym} 920 280 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l40 lab=VSS}
T {pump on complement} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MPAPARK L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 lab=xPARK}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 lab=VDD}
T {park, series pull-up} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MPBPARK L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l45 lab=xPARK}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 lab=VTB}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l47 lab=PARK}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l48 lab=VDD}
T {park, series pull-up} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNAPARK L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=PARK}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=VSS}
T {park} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNBPARK L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l53 lab=PARK}
C {devices/lab_pin.sym} 280 500 0 0 {name=l54 lab=VTB}
C {devices/lab_pin.sym} 320 530 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l56 lab=VSS}
T {park} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPPARKB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 lab=PARK}
C {devices/lab_pin.sym} 620 530 0 0 {name=l59 lab=PARKB}
C {devices/lab_pin.sym} 620 500 0 0 {name=l60 lab=VDD}
T {park complement} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNPARKB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l61 lab=PARKB}
C {devices/lab_pin.sym} 880 500 0 0 {name=l62 lab=PARK}
C {devices/lab_pin.sym} 920 530 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l64 lab=VSS}
T {park complement} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPI2B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l66 lab=ICP2}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l67 lab=ICP2B}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l68 lab=VDD}
T {code bit inverter} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MNI2B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l69 lab=ICP2B}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l70 lab=ICP2}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l72 lab=VSS}
T {code bit inverter} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MPAK2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 750 0 0 {name=l74 lab=ICP2B}
C {devices/lab_pin.sym} 20 780 0 0 {name=l75 lab=xK2}
C {devices/lab_pin.sym} 20 750 0 0 {name=l76 lab=VDD}
T {leg 2 on, series pull-up} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MPBK2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l77 lab=xK2}
C {devices/lab_pin.sym} 280 750 0 0 {name=l78 lab=PONB}
C {devices/lab_pin.sym} 320 780 0 0 {name=l79 lab=K2}
C {devices/lab_pin.sym} 320 750 0 0 {name=l80 lab=VDD}
T {leg 2 on, series pull-up} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MNAK2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l81 lab=K2}
C {devices/lab_pin.sym} 580 750 0 0 {name=l82 lab=ICP2B}
C {devices/lab_pin.sym} 620 780 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 620 750 0 0 {name=l84 lab=VSS}
T {leg 2 on} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MNBK2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l85 lab=K2}
C {devices/lab_pin.sym} 880 750 0 0 {name=l86 lab=PONB}
C {devices/lab_pin.sym} 920 780 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 920 750 0 0 {name=l88 lab=VSS}
T {leg 2 on} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MPK2B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l90 lab=K2}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l91 lab=K2B}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l92 lab=VDD}
T {leg complement} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MNK2B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l93 lab=K2B}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l94 lab=K2}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l96 lab=VSS}
T {leg complement} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPI1B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 lab=ICP1}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l99 lab=ICP1B}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDD}
T {code bit inverter} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNI1B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l101 lab=ICP1B}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l102 lab=ICP1}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l104 lab=VSS}
T {code bit inverter} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPAK1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l106 lab=ICP1B}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l107 lab=xK1}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l108 lab=VDD}
T {leg 1 on, series pull-up} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPBK1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l109 lab=xK1}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l110 lab=PONB}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l111 lab=K1}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l112 lab=VDD}
T {leg 1 on, series pull-up} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNAK1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l113 lab=K1}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l114 lab=ICP1B}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l116 lab=VSS}
T {leg 1 on} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNBK1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l117 lab=K1}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l118 lab=PONB}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l120 lab=VSS}
T {leg 1 on} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MPK1B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l122 lab=K1}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l123 lab=K1B}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l124 lab=VDD}
T {leg complement} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MNK1B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l125 lab=K1B}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l126 lab=K1}
C {devices/lab_pin.sym} 320 1280 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l128 lab=VSS}
T {leg complement} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=MPI0B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l130 lab=ICP0}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l131 lab=ICP0B}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l132 lab=VDD}
T {code bit inverter} 640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MNI0B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l133 lab=ICP0B}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l134 lab=ICP0}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l136 lab=VSS}
T {code bit inverter} 940 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=MPAK0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l138 lab=ICP0B}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l139 lab=xK0}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l140 lab=VDD}
T {leg 0 on, series pull-up} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=MPBK0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l141 lab=xK0}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l142 lab=PONB}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l143 lab=K0}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l144 lab=VDD}
T {leg 0 on, series pull-up} 1540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNAK0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l145 lab=K0}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l146 lab=ICP0B}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l148 lab=VSS}
T {leg 0 on} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MNBK0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l149 lab=K0}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l150 lab=PONB}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l152 lab=VSS}
T {leg 0 on} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MPK0B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l154 lab=K0}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l155 lab=K0B}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l156 lab=VDD}
T {leg complement} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MNK0B L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l157 lab=K0B}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l158 lab=K0}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l160 lab=VSS}
T {leg complement} 940 1540 0 0 0.2 0.2 {}
