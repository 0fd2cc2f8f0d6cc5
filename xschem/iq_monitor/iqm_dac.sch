v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=TAP5}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=TAP4}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=TAP3}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=TAP2}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=TAP1}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=TAP0}
C {devices/ipin.sym} -600 -320 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} -600 -240 0 0 {name=p8 lab=ENB}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=VT}
C {devices/iopin.sym} -600 -80 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -600 0 0 0 {name=p11 lab=VSS}
T {MNA5 W=4: NAND(TAP5, EN), 4 um for ~200 um of driver gate (1 um: 3.1 ns to 0.1 tap)} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=NB5}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=SA5}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=TAP5}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MNE5 W=4: NAND EN input, EN = 0 drivers low} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNE5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=SA5}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {MPA5 W=4: NAND pull-up, as MNA5} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=NB5}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=TAP5}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {MPE5 W=4: NAND pull-up, EN} 640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPE5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=NB5}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {MPD5 W=160: 2R leg top, ~21 ohm at tt like MND5 (3 ohm apart: 0.03 LSB)} 840 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPD5 L=0.15 W=160 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=D5}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=NB5}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
T {MND5 W=36: 2R leg bottom, ~21 ohm, 0.4 % of 2R} 1040 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MND5 L=0.15 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=D5}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=NB5}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {RA5 L=4.192: 2R = two 2.5 kohm units (VT 1.8 kohm); 0.69 um wide for MSB match, ~4x in D} 1240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=RA5 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l25 lab=D5}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l26 lab=M5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=VSS}
T {RB5 L=4.192: 2R second unit} 1440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 0 0 0 {name=RB5 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l28 lab=M5}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l29 lab=N5}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=VSS}
T {RL5 L=4.214: R, nodes 5-4: unit + half a driver (0.022 um, 10 ohm)} 1640 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 0 0 0 {name=RL5 L=4.214 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l31 lab=N5}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l32 lab=N4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l33 lab=VSS}
T {MNA4 W=4: as MNA5} 40 245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l34 lab=NB4}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=SA4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l36 lab=TAP4}
C {devices/lab_pin.sym} 20 200 0 0 {name=l37 lab=VSS}
T {MNE4 W=4: as MNE5} 240 245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNE4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l38 lab=SA4}
C {devices/lab_pin.sym} 220 230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l40 lab=EN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l41 lab=VSS}
T {MPA4 W=4: as MPA5} 440 245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPA4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l42 lab=NB4}
C {devices/lab_pin.sym} 420 170 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l44 lab=TAP4}
C {devices/lab_pin.sym} 420 200 0 0 {name=l45 lab=VDD}
T {MPE4 W=4: NAND pull-up, EN} 640 245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPE4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l46 lab=NB4}
C {devices/lab_pin.sym} 620 170 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l48 lab=EN}
C {devices/lab_pin.sym} 620 200 0 0 {name=l49 lab=VDD}
T {MPD4 W=160: as MPD5} 840 245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPD4 L=0.15 W=160 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l50 lab=D4}
C {devices/lab_pin.sym} 820 170 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l52 lab=NB4}
C {devices/lab_pin.sym} 820 200 0 0 {name=l53 lab=VDD}
T {MND4 W=36: as MND5} 1040 245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MND4 L=0.15 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l54 lab=D4}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 980 200 0 0 {name=l56 lab=NB4}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l57 lab=VSS}
T {RA4 L=4.192: 2R first unit, as RA5} 1240 245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 200 0 0 {name=RA4 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l58 lab=D4}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l59 lab=M4}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l60 lab=VSS}
T {RB4 L=4.192: 2R second unit} 1440 245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 200 0 0 {name=RB4 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l61 lab=M4}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l62 lab=N4}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l63 lab=VSS}
T {RL4 L=4.214: R, nodes 4-3: as RL5} 1640 245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 200 0 0 {name=RL4 L=4.214 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l64 lab=N4}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l65 lab=N3}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l66 lab=VSS}
T {MNA3 W=4: as MNA5} 40 445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNA3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l67 lab=NB3}
C {devices/lab_pin.sym} 20 430 0 0 {name=l68 lab=SA3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l69 lab=TAP3}
C {devices/lab_pin.sym} 20 400 0 0 {name=l70 lab=VSS}
T {MNE3 W=4: as MNE5} 240 445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNE3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l71 lab=SA3}
C {devices/lab_pin.sym} 220 430 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 180 400 0 0 {name=l73 lab=EN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l74 lab=VSS}
T {MPA3 W=4: as MPA5} 440 445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPA3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l75 lab=NB3}
C {devices/lab_pin.sym} 420 370 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 380 400 0 0 {name=l77 lab=TAP3}
C {devices/lab_pin.sym} 420 400 0 0 {name=l78 lab=VDD}
T {MPE3 W=4: NAND pull-up, EN} 640 445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPE3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l79 lab=NB3}
C {devices/lab_pin.sym} 620 370 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l81 lab=EN}
C {devices/lab_pin.sym} 620 400 0 0 {name=l82 lab=VDD}
T {MPD3 W=160: as MPD5} 840 445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPD3 L=0.15 W=160 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l83 lab=D3}
C {devices/lab_pin.sym} 820 370 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=l85 lab=NB3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l86 lab=VDD}
T {MND3 W=36: as MND5} 1040 445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MND3 L=0.15 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l87 lab=D3}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 980 400 0 0 {name=l89 lab=NB3}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l90 lab=VSS}
T {RA3 L=4.192: 2R first unit, as RA5} 1240 445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 400 0 0 {name=RA3 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l91 lab=D3}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l92 lab=M3}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l93 lab=VSS}
T {RB3 L=4.192: 2R second unit} 1440 445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 400 0 0 {name=RB3 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l94 lab=M3}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l95 lab=N3}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l96 lab=VSS}
T {RL3 L=4.214: R, nodes 3-2: as RL5} 1640 445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 400 0 0 {name=RL3 L=4.214 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l97 lab=N3}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l98 lab=N2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l99 lab=VSS}
T {MNA2 W=4: as MNA5} 40 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNA2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l100 lab=NB2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l101 lab=SA2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l102 lab=TAP2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l103 lab=VSS}
T {MNE2 W=4: as MNE5} 240 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNE2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l104 lab=SA2}
C {devices/lab_pin.sym} 220 630 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l106 lab=EN}
C {devices/lab_pin.sym} 220 600 0 0 {name=l107 lab=VSS}
T {MPA2 W=4: as MPA5} 440 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPA2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l108 lab=NB2}
C {devices/lab_pin.sym} 420 570 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l110 lab=TAP2}
C {devices/lab_pin.sym} 420 600 0 0 {name=l111 lab=VDD}
T {MPE2 W=4: NAND pull-up, EN} 640 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPE2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l112 lab=NB2}
C {devices/lab_pin.sym} 620 570 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l114 lab=EN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l115 lab=VDD}
T {MPD2 W=160: as MPD5} 840 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPD2 L=0.15 W=160 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l116 lab=D2}
C {devices/lab_pin.sym} 820 570 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l118 lab=NB2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l119 lab=VDD}
T {MND2 W=36: as MND5} 1040 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MND2 L=0.15 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l120 lab=D2}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 980 600 0 0 {name=l122 lab=NB2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l123 lab=VSS}
T {RA2 L=4.192: 2R first unit, as RA5} 1240 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 600 0 0 {name=RA2 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l124 lab=D2}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l125 lab=M2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l126 lab=VSS}
T {RB2 L=4.192: 2R second unit} 1440 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 600 0 0 {name=RB2 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l127 lab=M2}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l128 lab=N2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l129 lab=VSS}
T {RL2 L=4.214: R, nodes 2-1: as RL5} 1640 645 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 600 0 0 {name=RL2 L=4.214 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l130 lab=N2}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l131 lab=N1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l132 lab=VSS}
T {MNA1 W=4: as MNA5} 40 845 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNA1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l133 lab=NB1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l134 lab=SA1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l135 lab=TAP1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l136 lab=VSS}
T {MNE1 W=4: as MNE5} 240 845 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNE1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l137 lab=SA1}
C {devices/lab_pin.sym} 220 830 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 180 800 0 0 {name=l139 lab=EN}
C {devices/lab_pin.sym} 220 800 0 0 {name=l140 lab=VSS}
T {MPA1 W=4: as MPA5} 440 845 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPA1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l141 lab=NB1}
C {devices/lab_pin.sym} 420 770 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l143 lab=TAP1}
C {devices/lab_pin.sym} 420 800 0 0 {name=l144 lab=VDD}
T {MPE1 W=4: NAND pull-up, EN} 640 845 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPE1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 0 {name=l145 lab=NB1}
C {devices/lab_pin.sym} 620 770 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l147 lab=EN}
C {devices/lab_pin.sym} 620 800 0 0 {name=l148 lab=VDD}
T {MPD1 W=160: as MPD5} 840 845 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPD1 L=0.15 W=160 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l149 lab=D1}
C {devices/lab_pin.sym} 820 770 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l151 lab=NB1}
C {devices/lab_pin.sym} 820 800 0 0 {name=l152 lab=VDD}
T {MND1 W=36: as MND5} 1040 845 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MND1 L=0.15 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l153 lab=D1}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 980 800 0 0 {name=l155 lab=NB1}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l156 lab=VSS}
T {RA1 L=4.192: 2R first unit, as RA5} 1240 845 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 800 0 0 {name=RA1 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l157 lab=D1}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l158 lab=M1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l159 lab=VSS}
T {RB1 L=4.192: 2R second unit} 1440 845 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 800 0 0 {name=RB1 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l160 lab=M1}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l161 lab=N1}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l162 lab=VSS}
T {RL1 L=4.214: R, nodes 1-0: as RL5} 1640 845 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 800 0 0 {name=RL1 L=4.214 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l163 lab=N1}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l164 lab=N0}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l165 lab=VSS}
T {MNA0 W=4: as MNA5} 40 1045 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNA0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l166 lab=NB0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l167 lab=SA0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l168 lab=TAP0}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l169 lab=VSS}
T {MNE0 W=4: as MNE5} 240 1045 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNE0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l170 lab=SA0}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l172 lab=EN}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l173 lab=VSS}
T {MPA0 W=4: as MPA5} 440 1045 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPA0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l174 lab=NB0}
C {devices/lab_pin.sym} 420 970 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l176 lab=TAP0}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l177 lab=VDD}
T {MPE0 W=4: NAND pull-up, EN} 640 1045 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPE0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l178 lab=NB0}
C {devices/lab_pin.sym} 620 970 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l180 lab=EN}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l181 lab=VDD}
T {MPD0 W=160: as MPD5} 840 1045 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPD0 L=0.15 W=160 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l182 lab=D0}
C {devices/lab_pin.sym} 820 970 0 0 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l184 lab=NB0}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l185 lab=VDD}
T {MND0 W=36: as MND5} 1040 1045 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MND0 L=0.15 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l186 lab=D0}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l188 lab=NB0}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l189 lab=VSS}
T {RA0 L=4.192: 2R first unit, as RA5} 1240 1045 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1000 0 0 {name=RA0 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l190 lab=D0}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l191 lab=M0}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l192 lab=VSS}
T {RB0 L=4.192: 2R second unit} 1440 1045 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 1000 0 0 {name=RB0 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l193 lab=M0}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l194 lab=N0}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l195 lab=VSS}
T {MNT W=36, on: termination 2R to VSS, 21 ohm like a low driver} 40 1245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNT L=0.15 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l196 lab=DT}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l199 lab=VSS}
T {RTA L=4.192: termination 2R, first unit} 240 1245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1200 0 0 {name=RTA L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l200 lab=DT}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l201 lab=MT}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l202 lab=VSS}
T {RTB L=4.192: termination 2R, second unit} 440 1245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1200 0 0 {name=RTB L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l203 lab=MT}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l204 lab=N0}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l205 lab=VSS}
T {RS1 L=4.192: series, 3 units: branch 4R = 10 kohm, G_c / G_tot = 64 / 360} 640 1245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1200 0 0 {name=RS1 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l206 lab=N5}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l207 lab=S1}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l208 lab=VSS}
T {RS2 L=4.192: series unit} 840 1245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1200 0 0 {name=RS2 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l209 lab=S1}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l210 lab=S2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l211 lab=VSS}
T {RS3 L=4.192: series unit} 1040 1245 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1200 0 0 {name=RS3 L=4.192 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l212 lab=S2}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l213 lab=VT}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l214 lab=VSS}
T {MPT W=80: EN = 0 opens the VDD path; ~25 ohm of the 4.33 kohm} 40 1445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPT L=0.15 W=80 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l215 lab=XT}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l216 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l217 lab=ENB}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l218 lab=VDD}
T {RUP L=8.014: 4.30 kohm + MPT 25 ohm = 10 kohm x 64 / 148: G / G_tot = 148 / 360; VT 1.78 kohm} 240 1445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1400 0 0 {name=RUP L=8.014 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l219 lab=XT}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l220 lab=VT}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l221 lab=VSS}
T {RDN L=8.014: as RUP, to VSS: V(TAP) = VDD (148 + TAP) / 360} 440 1445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1400 0 0 {name=RDN L=8.014 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l222 lab=VT}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l223 lab=XB}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l224 lab=VSS}
T {MNB W=32: EN = 0 opens the VSS path; ~25 ohm like MPT} 640 1445 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MNB L=0.15 W=32 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l225 lab=XB}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l227 lab=EN}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l228 lab=VSS}
