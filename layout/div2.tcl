# div2 layout, magic batch, floor plan doc/notes/layout.md
# usage: make layout, writes build/layout/div2.gds
# x = 0 on the symmetry axis, y = 0 at the latches' foot
# met1 devices, met2 vertical, met3 tracks, met4 VB VDD

set out build/layout
file mkdir $out
drc off

# rectangle, corners in um
proc r {layer x0 y0 x1 y1} { box values $x0 $y0 $x1 $y1; paint $layer }
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vias at (x, y) with the kit's enclosures
proc v1 {x y} { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { sq metal2 $x $y 0.185; sq metal3 $x $y 0.25; sq via2 $x $y 0.14 }
proc v3 {x y} { sq metal3 $x $y 0.25; sq metal4 $x $y 0.2; sq via3 $x $y 0.16 }
# kit device at (x, y), optionally turned
proc place {cell x y {orient ""}} {
    box values $x $y $x $y
    if {$orient eq ""} { getcell $cell child 0 0 } else { getcell $cell $orient child 0 0 }
}
proc label_at {name layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# kit devices at the schematic's sizes, xschem/div2/
# mult as fingers, merged by lvs
# guard rings to VSS, viagb: met1 on the ring's bottom
set g sky130::sky130_fd_pr__
# generators in internal units
units internal
# latch pairs M1..M4, gate contacts both ends
set NL [magic::gencell_makecell ${g}nfet_01v8_lvt w 4 l 0.3 nf 3 viagb 100]
# latch clock switches M5 M6
set CK [magic::gencell_makecell ${g}nfet_01v8_lvt w 4 l 0.15 nf 4 viagb 100]
# latch tail M7, gate contacts on top
set TL [magic::gencell_makecell ${g}nfet_01v8 w 4 l 0.3 nf 11 viagb 100 botc 0]
# latch loads R1 R2
set RL [magic::gencell_makecell ${g}res_high_po_2p85 w 2.85 l 5.5 viagb 100]
# acin C1 C2, R1 R2 along x
set CA [magic::gencell_makecell ${g}cap_mim_m3_1 w 14 l 14]
set RA [magic::gencell_makecell ${g}res_high_po_0p35 w 0.35 l 16 viagl 100]
# bias: pfets M1 M3 M6 gate below, nfets M2 M4 M5 gate above
# R1 R2 R3 along x, C1
set BP1 [magic::gencell_makecell ${g}pfet_01v8 w 1 l 0.15 nf 1 viagt 100 topc 0]
set BP4 [magic::gencell_makecell ${g}pfet_01v8 w 4 l 0.15 nf 1 viagt 100 topc 0]
set BN5 [magic::gencell_makecell ${g}nfet_01v8 w 0.5 l 0.15 nf 1 viagb 100 botc 0]
set BN4 [magic::gencell_makecell ${g}nfet_01v8 w 2 l 0.3 nf 1 viagb 100 botc 0]
set BR1 [magic::gencell_makecell ${g}res_high_po_0p35 w 0.35 l 18 viagl 100]
set BR2 [magic::gencell_makecell ${g}res_high_po_0p35 w 0.35 l 10 viagl 100]
set BR3 [magic::gencell_makecell ${g}res_high_po_0p35 w 0.35 l 31 viagl 100]
set BC [magic::gencell_makecell ${g}cap_mim_m3_1 w 10 l 10]

units microns

# the latch cell
cellname create div2_latch
load div2_latch
# rows and tracks (y)
set y4 3.0;  set c4 6.5; set c3 7.3; set c2 8.1; set c1 8.9
set y3 12.0; set y2 18.2
set s2 21.0; set t4 21.8; set t3 22.6; set s1 23.4; set t2 24.2; set t1 25.0; set s0 25.8
set y1 30.9
set xe 7.3
# row 1: loads, R2 QN left, R1 QP right
foreach {rx vx tr} [list -3.2 -3.4 $t2  3.2 3.0 $t1] {
    place $RL $rx $y1
    r metal1 [expr {$rx-1.405}] [expr {$y1+4.74}] [expr {$rx+1.405}] 36.6
    v1 $vx [expr {$y1-3.9}]
    r metal2 [expr {$vx-0.14}] $tr [expr {$vx+0.14}] [expr {$y1-3.9}]
    v2 $vx $tr
}
r metal1 -7.6 36.6 $xe 37.1
r metal1 -7.6 25.39 5.165 25.62
# row 2: M1 M2 M3 M4, gates DP DN QP QN
foreach {xc gt dt} [list -5.325 $t4 $t2  -1.775 $t3 $t1  1.775 $t1 $t2  5.325 $t2 $t1] {
    set yc $y2
    place $NL $xc $yc
    # gate bars at both ends, via top left
    r metal1 [expr {$xc-1.47}] [expr {$yc+2.16}] [expr {$xc+0.735}] [expr {$yc+2.39}]
    r metal1 [expr {$xc-0.735}] [expr {$yc-2.39}] [expr {$xc+0.735}] [expr {$yc-2.16}]
    v1 [expr {$xc-1.3}] [expr {$yc+2.275}]
    r metal2 [expr {$xc-1.44}] [expr {$yc+2.275}] [expr {$xc-1.16}] $gt
    v2 [expr {$xc-1.3}] $gt
    # sources 0 2, drains 1 3
    v1 [expr {$xc-0.885}] [expr {$yc-0.5}]; v1 [expr {$xc+0.295}] [expr {$yc-0.5}]
    r metal2 [expr {$xc-1.045}] [expr {$yc-0.63}] [expr {$xc+0.455}] [expr {$yc-0.37}]
    v1 [expr {$xc-0.295}] [expr {$yc+0.5}]; v1 [expr {$xc+0.885}] [expr {$yc+0.5}]
    r metal2 [expr {$xc-0.455}] [expr {$yc+0.37}] [expr {$xc+1.045}] [expr {$yc+0.63}]
    r metal2 [expr {$xc+0.745}] [expr {$yc+0.5}] [expr {$xc+1.025}] $dt
    v2 [expr {$xc+0.885}] $dt
}
# T1 and T2
r metal2 -6.37 [expr {$y2-0.7}] -1.32 [expr {$y2-0.34}]
r metal2 0.73 [expr {$y2-0.7}] 5.78 [expr {$y2-0.34}]
r metal1 -7.6 [expr {$y2-2.9}] 6.755 [expr {$y2-2.67}]
# row 3: M5 CKP to T1, M6 CKN to T2
foreach {xc gt} [list -3.55 $c2  3.55 $c3] {
    set yc $y3
    place $CK $xc $yc
    r metal1 [expr {$xc-1.57}] [expr {$yc-2.39}] [expr {$xc-1.27}] [expr {$yc+2.39}]
    r metal1 [expr {$xc-1.57}] [expr {$yc-2.39}] [expr {$xc+0.385}] [expr {$yc-2.16}]
    r metal1 [expr {$xc-1.57}] [expr {$yc+2.16}] [expr {$xc+0.865}] [expr {$yc+2.39}]
    v1 [expr {$xc-1.42}] [expr {$yc-2.25}]
    r metal2 [expr {$xc-1.56}] $gt [expr {$xc-1.28}] [expr {$yc-2.25}]
    v2 [expr {$xc-1.42}] $gt
    # drains 1 3 up
    v1 [expr {$xc-0.48}] [expr {$yc+0.75}]; v1 [expr {$xc+0.48}] [expr {$yc+0.75}]
    r metal2 [expr {$xc-0.64}] [expr {$yc+0.62}] [expr {$xc+0.64}] [expr {$yc+0.88}]
    r metal2 [expr {$xc-0.62}] [expr {$yc+0.75}] [expr {$xc-0.34}] [expr {$y2-0.5}]
    r metal2 [expr {$xc+0.34}] [expr {$yc+0.75}] [expr {$xc+0.62}] [expr {$y2-0.5}]
    # sources 0 2 4 down to TL
    foreach dx {-0.96 0 0.96} { v1 [expr {$xc+$dx}] [expr {$yc-0.75}] }
    r metal2 [expr {$xc-1.12}] [expr {$yc-0.88}] [expr {$xc+1.12}] [expr {$yc-0.62}]
    r metal2 [expr {$xc+0.82}] $c4 [expr {$xc+1.10}] [expr {$yc-0.75}]
    v2 [expr {$xc+0.96}] $c4
}
r metal1 -7.6 9.1 5.055 9.33
# row 4: tail M7, drains to TL, sources to VSS
set yc $y4
place $TL 0 $yc
r metal1 -3.9 [expr {$yc+2.005}] 3.095 [expr {$yc+2.235}]
v1 -3.74 [expr {$yc+2.12}]
r metal2 -3.88 [expr {$yc+2.12}] -3.6 $c1
v2 -3.74 $c1
foreach dx {-2.655 -1.475 -0.295 0.885 2.065 3.245} { v1 $dx [expr {$yc+0.9}] }
r metal2 -2.815 [expr {$yc+0.77}] 3.405 [expr {$yc+1.03}]
foreach dx {-0.295 0.885} {
    r metal2 [expr {$dx-0.14}] [expr {$yc+0.9}] [expr {$dx+0.14}] $c4
    v2 $dx $c4
}
foreach dx {-3.245 -2.065 -0.885 0.295 1.475 2.655} { v1 $dx [expr {$yc-1.2}] }
r metal2 -3.405 [expr {$yc-1.33}] 2.815 [expr {$yc-1.07}]
foreach dx {-3.245 -0.885 2.655} {
    r metal2 [expr {$dx-0.14}] 0.37 [expr {$dx+0.14}] [expr {$yc-1.2}]
    v1 $dx 0.37
}
r metal1 -7.6 0.255 $xe 0.485
# VSS ring bars, outer side
r metal1 -7.65 0.255 -7.25 25.96
# tracks A: QP t1, QN t2, DN t3, DP t4, VSS shields s0 s1 s2
# QP and DN stubs left: QP as QN 29.5 um, DN as DP 15.5 um
r metal3 -3.09 [expr {$t1-0.25}] $xe [expr {$t1+0.25}]
r metal3 -4.69 [expr {$t2-0.25}] $xe [expr {$t2+0.25}]
foreach sy [list $s0 $s1 $s2] {
    r metal3 -7.7 [expr {$sy-0.25}] $xe [expr {$sy+0.25}]
    v1 -7.45 $sy; v2 -7.45 $sy
}
r metal3 -6.075 [expr {$t3-0.25}] $xe [expr {$t3+0.25}]
r metal3 -6.875 [expr {$t4-0.25}] $xe [expr {$t4+0.25}]
# tracks C: VB CKP CKN TL
r metal3 -4.0 [expr {$c1-0.25}] $xe [expr {$c1+0.25}]
r metal3 -5.22 [expr {$c2-0.25}] $xe [expr {$c2+0.25}]
r metal3 1.88 [expr {$c3-0.25}] $xe [expr {$c3+0.25}]
r metal3 -2.84 [expr {$c4-0.25}] 4.76 [expr {$c4+0.25}]

# the top cell
cellname create div2
load div2
# master i left, slave q mirrored, inner edges at x = +-2
place div2_latch -9.3 0
place div2_latch 9.3 0 h
# VDD 1 um, VSS 1.4 um, labelled at the centre
r metal1 -17.0 36.6 18.6 37.6
r metal1 -17.0 -0.95 17.0 0.485
# ring, master to slave: IP t1-t4, IN t2-t3
# slave to master: QN t2-t4, QP t1-t3, jog on met4
# each 4 um across and 3.2 um of jog, stubs 1.6 0.8 0.8 um
r metal3 -2.0 24.75 0.8 25.25;  v2 0.8 25.0;  r metal2 0.66 21.8 0.94 25.0;   v2 0.8 21.8;  r metal3 0.8 21.55 2.0 22.05
r metal3 -2.0 23.95 -0.8 24.45; v2 -0.8 24.2; r metal2 -0.94 22.6 -0.66 25.8; v2 -0.8 22.6; r metal3 -0.8 22.35 2.0 22.85
r metal3 0.0 23.95 2.0 24.45;   v2 0.0 24.2;  r metal2 -0.14 21.0 0.14 24.2;  v2 0.0 21.8;  r metal3 -2.0 21.55 0.0 22.05
r metal3 1.5 24.75 2.0 25.25;   v3 1.75 25.0; r metal4 1.55 23.2 1.95 25.2;   r metal4 -1.8 23.2 1.95 23.6
r metal4 -1.8 21.8 -1.4 23.6;   v3 -1.6 22.6; r metal3 -2.0 22.35 -1.6 22.85
r metal3 -2.0 20.75 2.0 21.25; r metal3 -2.0 23.15 2.0 23.65; r metal3 -2.0 25.55 2.0 26.05
# tracks C: the clock. CKP: master CKP (c2) to slave CKN (c3); CKN: master CKN (c3) to slave CKP (c2);
# both 4 + 0.8 um long. VB straight across (c1).
r metal3 -2.0 7.85 -1.2 8.35; v2 -1.2 8.1; r metal2 -1.34 7.3 -1.06 8.1; r metal2 -1.34 7.16 1.34 7.44
v2 1.2 7.3; r metal3 1.2 7.05 2.0 7.55
r metal3 -2.0 7.05 0.6 7.55; r metal3 0.2 7.05 0.6 8.35; r metal3 0.2 7.85 2.0 8.35
r metal3 -2.0 8.65 2.0 9.15

# below the latches: AC coupling (mirror images)
# C1 INP to CKP, C2 INN to CKN, top plate vco side
place $CA -9.95 -8.45
place $CA 9.95 -8.45 h
# clock feeds: CKP met2, CKN met3, 8.9 um down, 1.7 um across
r metal2 -0.54 -1.6 -0.26 7.44; v2 -0.4 -1.6; r metal3 -2.3 -1.85 -0.2 -1.35
r metal3 0.2 -1.85 0.6 7.55; r metal3 0.2 -1.85 2.3 -1.35
# R1 CKP to VCK, R2 CKN to VCK
place $RA -11.0 -17.6 270
place $RA 11.0 -17.6 270
foreach sx {-1 1} {
    set xi [expr {$sx*2.8}]
    v1 $xi -17.6
    r metal2 [expr {$xi-0.14}] -17.6 [expr {$xi+0.14}] -14.5
    v2 $xi -14.5
    set xo [expr {$sx*20.0}]
    v1 $xo -17.6
    r metal2 [expr {$xo-0.14}] -19.84 [expr {$xo+0.14}] -17.6
}
r metal2 -20.14 -19.84 20.14 -19.56
r metal1 -0.38 -18.455 0.38 -18.225

# the bias
# R3 VSS-VCK, R2 VCK-RC, R1 VB-RT
place $BR3 0 -21.3 270
v1 17.0 -21.3; r metal2 16.86 -21.3 17.14 -19.56
place $BR2 -5.5 -24.3 270
v1 -11.5 -24.3; r metal2 -11.64 -24.3 -11.36 -19.56
r metal1 -17.0 -25.155 -13.0 -24.925
place $BR1 16.0 -24.3 270
r metal1 2.12 -25.155 4.38 -24.925
# C1 VCK to VSS, top plate on met4
place $BC -12.0 -31.9
v2 -16.0 -19.7; v3 -16.0 -19.7; r metal4 -16.2 -27.3 -15.8 -19.5
v1 -7.15 -34.785; v2 -7.15 -34.785
# pfets M1 EN-ENB, M6 ENB-RC, M3 ENB-RT
place $BP1 -4.2 -27.44
place $BP1 -2.09 -27.44
place $BP4 0.02 -28.94
r nwell -5.255 -31.86 1.075 -26.02
foreach x {-4.2 -2.09} { r metal1 [expr {$x-0.335}] -26.76 [expr {$x-0.105}] -26.3 }
r metal1 -0.315 -26.76 -0.085 -26.3
r metal1 -4.965 -26.4 18.4 -26.17
v1 -4.2 -28.13; r metal2 -4.34 -36.4 -4.06 -28.13; v2 -4.2 -36.4
v1 -3.98 -27.26; r metal2 -3.98 -27.4 -3.34 -27.12; r metal2 -3.62 -37.4 -3.34 -27.12; v2 -3.48 -37.4
v1 -2.09 -28.13; r metal2 -2.23 -37.4 -1.95 -28.13; v2 -2.09 -37.4
v1 -1.87 -27.26; r metal2 -2.01 -27.26 -1.73 -24.76; r metal2 -2.01 -25.04 0.64 -24.76
r metal2 0.36 -25.04 0.64 -24.3; v1 0.5 -24.3
v1 0.02 -31.13; r metal2 -0.12 -37.4 0.16 -31.13; v2 0.02 -37.4
v1 0.24 -28.4; r metal2 0.1 -28.4 0.38 -27.6; v2 0.24 -27.6
r metal3 -0.01 -27.85 26.25 -27.35; v2 26.0 -27.6; r metal2 25.86 -27.6 26.14 -24.3; v1 26.0 -24.3
# nfets M2 EN-ENB, M4 diode VB, M5 ENB-VB mirrored
place $BN5 3.6 -33.905
place $BN4 6.0 -33.155
place $BN5 8.3 -33.905 h
foreach x {3.265 5.59 8.405} { r metal1 $x -34.7 [expr {$x+0.23}] -34.3 }
v1 3.6 -33.455; r metal2 2.95 -33.6 3.6 -33.32; r metal2 2.95 -36.4 3.23 -33.32; v2 3.09 -36.4
v1 3.82 -34.06; r metal2 3.68 -37.4 3.96 -34.06; v2 3.82 -37.4
v1 6.0 -31.905; v1 6.295 -32.9
r metal2 6.135 -32.9 6.455 -31.745; r metal2 5.84 -32.065 6.455 -31.745
r metal2 5.86 -31.905 6.14 -24.3
v1 8.08 -34.06; r metal2 7.5 -34.2 8.08 -33.92; r metal2 7.5 -34.2 7.78 -32.92; r metal2 6.135 -33.2 7.78 -32.92
v1 8.3 -33.455; r metal2 8.3 -33.6 8.95 -33.32; r metal2 8.67 -37.4 8.95 -33.32; v2 8.81 -37.4
# EN and ENB lines
r metal3 -4.45 -36.65 3.34 -36.15
r metal3 -3.73 -37.65 9.06 -37.15
# VB up the centre on met4
v1 6.0 -24.3; v2 6.0 -24.3; v3 6.0 -24.3
r metal4 5.8 -24.5 6.2 -22.65; r metal4 -1.6 -23.05 6.2 -22.65; r metal4 -1.6 -23.05 -1.2 9.1
v3 -1.4 8.9
# VDD down the right side on met4
v1 18.2 36.85; v2 18.2 36.85; v3 18.2 36.85
r metal4 18.0 -26.285 18.4 36.85
v3 18.2 -26.285; v2 18.2 -26.285; v1 18.2 -26.285
# VSS down the left side, along the foot
r metal1 -17.0 -34.9 -16.7 0.255
r metal1 -17.0 -34.9 9.3 -34.67

# ports
label_at INP metal4 -12.0 -9.5 -6.0 -7.5
label_at INN metal4 6.0 -9.5 12.0 -7.5
label_at IN metal3 -2.0 23.95 -0.8 24.45
label_at IP metal3 -2.0 24.75 0.8 25.25
label_at QN metal3 0.0 23.95 2.0 24.45
label_at QP metal3 1.5 24.75 2.0 25.25
label_at EN metal3 -4.45 -36.65 3.34 -36.15
label_at VDD metal1 -2.0 36.6 2.0 37.6
label_at VSS metal1 -2.0 -0.95 2.0 0.485
cd $out
gds write div2.gds
quit -noprompt
