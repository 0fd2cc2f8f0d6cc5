v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window comparator, park divider} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=CPOUT}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=ENB}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=PARK}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=PARKB}
C {devices/opin.sym} -400 360 0 0 {name=p7 lab=TUNE_LO}
C {devices/opin.sym} -400 420 0 0 {name=p8 lab=TUNE_HI}
C {devices/iopin.sym} -400 480 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 540 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDSW L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=dt}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W 10: 4 mV at 10 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=RD9 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=dt}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=d8}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=VSS}
T {20k, one of nine} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RD8 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 lab=d8}
C {devices/lab_pin.sym} 600 30 0 0 {name=l9 lab=TH}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=VSS}
T {20k, one of nine} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=RD7 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 lab=TH}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 lab=d6}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 lab=VSS}
T {20k, one of nine} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RD6 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l14 lab=d6}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l15 lab=d5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=VSS}
T {20k, one of nine} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=RD5 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l17 lab=d5}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l18 lab=d4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l19 lab=VSS}
T {20k, one of nine} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RD4 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l20 lab=d4}
C {devices/lab_pin.sym} 0 280 0 0 {name=l21 lab=d3}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=VSS}
T {20k, one of nine} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 250 0 0 {name=RD3 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l23 lab=d3}
C {devices/lab_pin.sym} 300 280 0 0 {name=l24 lab=TL}
C {devices/lab_pin.sym} 280 250 0 0 {name=l25 lab=VSS}
T {20k, one of nine} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 250 0 0 {name=RD2 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l26 lab=TL}
C {devices/lab_pin.sym} 600 280 0 0 {name=l27 lab=d1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l28 lab=VSS}
T {20k, one of nine} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 250 0 0 {name=RD1 L=19.13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 900 280 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 880 250 0 0 {name=l31 lab=VSS}
T {20k, one of nine} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MLT L=0.5 W=15.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l33 lab=PB}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l34 lab=l_tail}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l35 lab=VDD}
T {W 15.4: 14 uA tail, 1.4 UP units} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MLA L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l36 lab=l_tail}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l37 lab=TL}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l38 lab=la}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l39 lab=VDD}
T {input, 0.4 V tap} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MLB L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l40 lab=l_tail}
C {devices/lab_pin.sym} -20 500 0 0 {name=l41 lab=CPOUT}
C {devices/lab_pin.sym} 20 530 0 0 {name=l42 lab=lo1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l43 lab=VDD}
T {input, CPOUT} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MLC L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l44 lab=la}
C {devices/lab_pin.sym} 280 500 0 0 {name=l45 lab=la}
C {devices/lab_pin.sym} 320 530 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l47 lab=VSS}
T {load diode} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MLD L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l48 lab=lo1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l49 lab=la}
C {devices/lab_pin.sym} 620 530 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l51 lab=VSS}
T {load mirror} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MLOFF L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l52 lab=lo1}
C {devices/lab_pin.sym} 880 500 0 0 {name=l53 lab=ENB}
C {devices/lab_pin.sym} 920 530 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l55 lab=VSS}
T {off, TUNE_LO low} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPLO2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l57 lab=lo1}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l58 lab=lo2}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l59 lab=VDD}
T {squaring inverter} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MNLO2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l60 lab=lo2}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l61 lab=lo1}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l63 lab=VSS}
T {squaring inverter} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MPLO3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} -20 750 0 0 {name=l65 lab=lo2}
C {devices/lab_pin.sym} 20 780 0 0 {name=l66 lab=TUNE_LO}
C {devices/lab_pin.sym} 20 750 0 0 {name=l67 lab=VDD}
T {output driver} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MNLO3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l68 lab=TUNE_LO}
C {devices/lab_pin.sym} 280 750 0 0 {name=l69 lab=lo2}
C {devices/lab_pin.sym} 320 780 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 320 750 0 0 {name=l71 lab=VSS}
T {output driver} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MHT L=0.5 W=3.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l72 lab=h_tail}
C {devices/lab_pin.sym} 580 750 0 0 {name=l73 lab=NB}
C {devices/lab_pin.sym} 620 780 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 620 750 0 0 {name=l75 lab=VSS}
T {W 3.7: 14 uA tail, 1.4 DN units} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MHA L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l76 lab=ha}
C {devices/lab_pin.sym} 880 750 0 0 {name=l77 lab=CPOUT}
C {devices/lab_pin.sym} 920 780 0 0 {name=l78 lab=h_tail}
C {devices/lab_pin.sym} 920 750 0 0 {name=l79 lab=VSS}
T {input, CPOUT} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MHB L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l80 lab=ho1}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l81 lab=TH}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l82 lab=h_tail}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l83 lab=VSS}
T {input, 1.4 V tap} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=MHC L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l85 lab=ha}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l86 lab=ha}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l87 lab=VDD}
T {lvt: headroom at ss, -40 C, 1.71 V} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MHD L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l89 lab=ha}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l90 lab=ho1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l91 lab=VDD}
T {load mirror, as MHC} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MHOFF L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l92 lab=ho1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l93 lab=ENB}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l95 lab=VSS}
T {off, TUNE_HI low} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MPHI2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l97 lab=ho1}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l98 lab=hi2}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l99 lab=VDD}
T {copy of MHC, trips at balance} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNHI2 L=0.5 W=1.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l100 lab=hi2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l101 lab=NB}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l103 lab=VSS}
T {W 1.85: 7 uA, half of MHT} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPHI3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l105 lab=hi2}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l106 lab=TUNE_HI}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l107 lab=VDD}
T {output driver} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNHI3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l108 lab=TUNE_HI}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l109 lab=hi2}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l111 lab=VSS}
T {output driver} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MKS L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l113 lab=PARKB}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l114 lab=pt}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l115 lab=VDD}
T {park divider top switch} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1250 0 0 {name=RP1 L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1220 0 0 {name=l116 lab=pt}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l117 lab=NP}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l118 lab=VSS}
T {10k: 5k at VDD/2, 0.33 us} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1250 0 0 {name=RP2 L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1220 0 0 {name=l119 lab=NP}
C {devices/lab_pin.sym} 600 1280 0 0 {name=l120 lab=pb2}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l121 lab=VSS}
T {park divider lower half} 640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MKB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l122 lab=pb2}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l123 lab=PARK}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l125 lab=VSS}
T {park divider bottom switch} 940 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MTGN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l126 lab=CPOUT}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l127 lab=PARK}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l128 lab=NP}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l129 lab=VSS}
T {park gate, nfet half} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=MTGP L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l130 lab=NP}
C {devices/lab_pin.sym} 1480 1250 0 0 {name=l131 lab=PARKB}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l132 lab=CPOUT}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l133 lab=VDD}
T {park gate, pfet half} 1540 1290 0 0 0.2 0.2 {}
