v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -600 -800 0 0 {name=p1 lab=MID}
C {devices/ipin.sym} -600 -720 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -600 -640 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p4 lab=VSS}
T {MPM W=0.42 L=0.15: on while EN = 0: holds the precharge} 40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPM L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=T}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {RT L=68: ~390 kohm (194 sq of 2 kohm): MID = VDD/2 from like units, ~2.3 uA while EN = 0} 240 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=RT L=68 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=T}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=MID}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=VSS}
T {RB L=68: as RT, to VSS} 440 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=RB L=68 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l8 lab=MID}
C {devices/lab_pin.sym} 400 30 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=VSS}
