* multi-modulus divider, 16 + P
.subckt mmd CK P3 P2 P1 P0 RSTN FDIV VDD VSS
* 2/3 cell chain
xc0 CK M1 PR0 RSTN F0 M0 VDD VSS mmd_cell
xc1 F0 M2 PR1 RSTN F1 M1 VDD VSS mmd_cell
xc2 F1 M3 PR2 RSTN F2 M2 VDD VSS mmd_cell
xc3 F2 VDD PR3 RSTN F3 M3 VDD VSS mmd_cell
* p register, loaded on M3
xp0 P0 CKP PR0 VDD VSS mmd_pbit
xp1 P1 CKP PR1 VDD VSS mmd_pbit
xp2 P2 CKP PR2 VDD VSS mmd_pbit
xp3 P3 CKP PR3 VDD VSS mmd_pbit
* register clock, fdiv buffer
xctl M0 M3 RSTN CK CKP FDIV VDD VSS mmd_ctl
.ends mmd
