v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, 10 uA out} -400 -120 0 0 0.3 0.3 {}
T {current set by R and mobility} -400 -90 0 0 0.25 0.25 {}
T {x1.07 at ss_hot, x0.90 at ff_cold} -400 -65 0 0 0.25 0.25 {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=IBIAS_CP}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {EN inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {EN inverter} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=PG}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {L 2: 1.7 % over 1.71..1.89 V} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=NG}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {copy of M3} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=NG}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=NG}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {L 8: 0.45 V overdrive, 1/(un R^2)} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M2 L=8 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=PG}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=NG}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=NR}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {K 4 units of M1, 0.19 V on RB} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RB L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l25 lab=NR}
C {devices/lab_pin.sym} 0 280 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 lab=VSS}
T {72.6k for 2.6 uA a branch} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M5 L=2 W=10 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 280 250 0 0 {name=l29 lab=PG}
C {devices/lab_pin.sym} 320 280 0 0 {name=l30 lab=ND}
C {devices/lab_pin.sym} 320 250 0 0 {name=l31 lab=VDD}
T {4 x M3, 10.4 uA out} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MD L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l32 lab=ND}
C {devices/lab_pin.sym} 580 250 0 0 {name=l33 lab=ND}
C {devices/lab_pin.sym} 620 280 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 620 250 0 0 {name=l35 lab=VSS}
T {L 8: output diode, 0.1 V overdrive} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MO L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l36 lab=IBIAS_CP}
C {devices/lab_pin.sym} 880 250 0 0 {name=l37 lab=ND}
C {devices/lab_pin.sym} 920 280 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l39 lab=VSS}
T {1:1 of MD, 10 uA sink} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MSP L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l41 lab=ENB}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l42 lab=SU}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l43 lab=VDD}
T {L 20: start-up pull-up under 1 uA} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MSD L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l44 lab=SU}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l45 lab=NG}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l47 lab=VSS}
T {start-up sense} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MST L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l48 lab=PG}
C {devices/lab_pin.sym} -20 500 0 0 {name=l49 lab=SU}
C {devices/lab_pin.sym} 20 530 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l51 lab=VSS}
T {start-up kick} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MSO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l52 lab=SU}
C {devices/lab_pin.sym} 280 500 0 0 {name=l53 lab=ENB}
C {devices/lab_pin.sym} 320 530 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l55 lab=VSS}
T {off, no kick} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPO L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 580 500 0 0 {name=l57 lab=EN}
C {devices/lab_pin.sym} 620 530 0 0 {name=l58 lab=PG}
C {devices/lab_pin.sym} 620 500 0 0 {name=l59 lab=VDD}
T {off, PG to VDD} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l60 lab=NG}
C {devices/lab_pin.sym} 880 500 0 0 {name=l61 lab=ENB}
C {devices/lab_pin.sym} 920 530 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l63 lab=VSS}
T {off, NG to VSS} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MDO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l64 lab=ND}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l65 lab=ENB}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l67 lab=VSS}
T {off, no output} 1240 540 0 0 0.2 0.2 {}
