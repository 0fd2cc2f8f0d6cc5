v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen_ref: VDD / res_high_po reference, nfet mirror sinking IBIAS_CP, EN} -400 -120 0 0 0.3 0.3 {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=IBIAS_CP}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 180 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MEI W=1 L=0.15: EN inverter pull-up, static control} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {MEN W=0.5 L=0.15: EN inverter pull-down, static control} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MSW L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=RTOP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {MSW W=2 L=0.15: supply switch of the reference branch: 10 uA drops under 10 mV} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=RREF L=87.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=RTOP}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=NG}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=VSS}
T {RREF L=87.8: 88.3 kohm: sets 10.2 uA with VDD - VGS = 0.9 V across it (963 ohm ends + 995 ohm/um at tt)} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MD L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l16 lab=NG}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=NG}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 lab=VSS}
T {MD W=2 L=2: reference diode: L=2 for low mismatch and CLM, VGS about 0.6 V at 10 uA} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MO L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l20 lab=IBIAS_CP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=NG}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l23 lab=VSS}
T {MO W=2 L=2: 1:1 output mirror, sinks 10 uA from the pump IBIAS pin; L=2 for low channel-length modulation: 0.971 of the reference at tt with its drain at the pump node (0.42 V)} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MOFF L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 lab=NG}
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 lab=ENB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=VSS}
T {MOFF W=0.5 L=0.15: EN = 0: pulls the mirror gate to VSS, no output current} 40 290 0 0 0.2 0.2 {}
