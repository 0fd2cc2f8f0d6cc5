* mmd: multi-modulus divider, modulus 16 + P (P = P3..P0; 7..10 in use for 23..26).
* Vaucher chain of four TSPC 2/3 cells (xschem/mmd/mmd_cell.sch), a 4-bit P register
* (mmd_pbit.sch) and the P-register clock and FDIV buffer (mmd_ctl.sch).
* Each cell: FF A  Q1 <= NOR(Q1,Q2)             (divide by 2, or 3 when Q2 is set)
*            FF B  Q2 <= Q1.M.P                 (swallow once, in the cycle M is high)
*            FF C  M  <= MIN.NOT(Q1).NOT(Q2)    (end-of-cycle, one FIN period wide)
*   FO = Q1 clocks the next cell; MO = M goes back to the previous cell's MIN; the last
*   cell's MIN is tied high. FDIV is M of cell 0: high for one CK period a division cycle.
* P is loaded into the register at each rise of M3, 9..12 CK periods after an FDIV rise
*   (P = 7..10), between the last swallow that sets one cycle and the first of the next.
*   P written within 9 CK periods after FDIV rise n (3.4 ns at 2.63 GHz) sets the length of
*   cycle n+1 (rise n+1 to rise n+2): one cycle of pipeline, the same for every cycle.
*   While RSTN is low the register loads P at every CK rise (CKP = M3 + NOT(RSTN).CK), so
*   it holds no dynamic state through a long reset; cycle 1 runs on the P present at release.
* RSTN low holds Q1 = Q2 = M = 0 in every cell (FDIV low); after its rise the first FDIV
*   rise comes on the 15th CK rising edge after it (clock to FDIV ~0.2 ns at tt).
* Ports: CK (from lo_buf's CK_MMD), P3..P0 (modulus word), RSTN (low: reset), FDIV (output), VDD VSS.
* Sizes and their reasons are beside the devices in the leaves.
.subckt mmd CK P3 P2 P1 P0 RSTN FDIV VDD VSS
xc0 CK M1 PR0 RSTN F0 M0 VDD VSS mmd_cell
xc1 F0 M2 PR1 RSTN F1 M1 VDD VSS mmd_cell
xc2 F1 M3 PR2 RSTN F2 M2 VDD VSS mmd_cell
xc3 F2 VDD PR3 RSTN F3 M3 VDD VSS mmd_cell
xp0 P0 CKP PR0 VDD VSS mmd_pbit
xp1 P1 CKP PR1 VDD VSS mmd_pbit
xp2 P2 CKP PR2 VDD VSS mmd_pbit
xp3 P3 CKP PR3 VDD VSS mmd_pbit
xctl M0 M3 RSTN CK CKP FDIV VDD VSS mmd_ctl
.ends mmd
