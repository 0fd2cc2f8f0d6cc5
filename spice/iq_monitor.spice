* iq_monitor: I/Q phase monitor for the LO lines (issue 7). The logic (rtl/iq_mon.sv) searches its ladder.
* Ports (fixed, doc: common interface): LO_IP LO_IN LO_QP LO_QN  the lo_buf outputs at the mixer inputs
*   EN        high runs the block; low: nothing toggles, the ladder is open, leakage only
*   TAP5..0   ladder tap, V(TAP) = VDD x (148 + TAP) / 360 (TAP 32 = VDD/2, a step VDD/360)
*   SEL1 SEL0 0 XOR A = I, B = Q; 1 XOR A = Q, B = I; 2 XNOR A = I, B = Q; 3 XNOR A = Q, B = I
*   CLK       REF: comparator reset while high, decides on the falling edge; CMP = 1 when AVG is above
*             V(TAP), held until the next falling edge
*   CNT_I CNT_Q  LO_IP and LO_QP divided by 64 (TSPC), running while EN = 1, low while EN = 0
*   VDD VSS
* How it reads (the sizes' reasons are beside the devices in the leaves, xschem/iq_monitor/):
* - iqm_in (x4): NAND2(LO, EN) and two inverters: L = the line inverted, high with EN = 0. Each LO line
*   sees ~12 fF of gate, alike on all four. L clocks a TSPC divide-by-two: the count chains on LO_IP and
*   LO_QP, identical dummies on LO_IN and LO_QN, so the four lines stay loaded alike.
* - iqm_xor (x4, one a reading, wired to its lines): eight transmission gates, A steering B / BB and B
*   steering A / AB onto XB, so each input both steers and is passed; a ninth gate, on for the selected
*   reading (D0..D3, one-hot from a kit-cell decoder), passes XB to the averager. XNOR(I, Q) is taken as
*   XOR(I, NOT Q), with LO_QN's line in place of LO_QP's. XB is averaged as it is: with 100 ps pulses
*   a restoring inverter stretches the duty (an inverter pair read +5 degrees as +7.4 at tt), while XB
*   is driven from the lines' rails through the gates. Each line is A in two readings and B in two.
* - the four readings cancel, in D = T0 + T1 - T2 - T3, what is the same in all of them (the duty error
*   of the paths, the comparator's offset, the ladder's offset) and what swaps sign with A and B (the
*   paths' A/B asymmetry, F8).
* - iqm_avg: the selected XB through 50 kohm into 57 fF (M), then 10 kohm into 57 fF (AVG); the 50 kohm
*   keeps the gates' own resistance a small share; poles ~2.9 ns and ~0.5 ns.
* - ladder: iqm_lad_ends (148 units each side in narrow res_high_po_0p35, EN switches at both ends) and
*   eight iqm_oct (eight units of two 5p73 in parallel each, their tap switches onto the octet's node G
*   and G's switch onto VT). 28 kohm, 64 uA at 1.8 V.
* - iqm_cmp: nfet StrongARM with AVG on INP and VT on INN, NAND SR latch, buffer.
* EN, ENB: a kit buffer and inverter; the decoders are kit NOR and inverter cells.
* kitcells: sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nor3_1
.subckt iq_monitor LO_IP LO_IN LO_QP LO_QN EN TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 SEL1 SEL0 CLK CMP CNT_I CNT_Q
+ VDD VSS
* enable: ENI (buffered EN) and ENB
xben EN VSS VSS VDD VDD ENI sky130_fd_sc_hd__buf_2
xenb ENI VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
* input gates: LIP.. follow the lines (low with EN = 0); CKIP.. are the lines inverted (high with EN = 0)
xinip LO_IP ENI LIP VDD VSS iqm_in
xinin LO_IN ENI LIN VDD VSS iqm_in
xinqp LO_QP ENI LQP VDD VSS iqm_in
xinqn LO_QN ENI LQN VDD VSS iqm_in
* SEL decoder: D0..D3 one-hot and their complements (static while a reading is made)
xs1b SEL1 VSS VSS VDD VDD S1B sky130_fd_sc_hd__inv_1
xs0b SEL0 VSS VSS VDD VDD S0B sky130_fd_sc_hd__inv_1
xd0 SEL1 SEL0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__nor2_1
xd1 SEL1 S0B VSS VSS VDD VDD D1 sky130_fd_sc_hd__nor2_1
xd2 S1B SEL0 VSS VSS VDD VDD D2 sky130_fd_sc_hd__nor2_1
xd3 S1B S0B VSS VSS VDD VDD D3 sky130_fd_sc_hd__nor2_1
xd0b D0 VSS VSS VDD VDD D0B sky130_fd_sc_hd__inv_1
xd1b D1 VSS VSS VDD VDD D1B sky130_fd_sc_hd__inv_1
xd2b D2 VSS VSS VDD VDD D2B sky130_fd_sc_hd__inv_1
xd3b D3 VSS VSS VDD VDD D3B sky130_fd_sc_hd__inv_1
* the four readings: one XOR path each, wired to its lines (L.. are the lines inverted, which leaves each XOR
* as it is); XNOR(I, Q) is XOR(I, NOT Q), NOT Q being LO_QN's line (LQN) in place of LO_QP's; the selected
* path drives XS
xx0 LIP LIN LQP LQN D0 D0B XS VDD VSS iqm_xor
xx1 LQP LQN LIP LIN D1 D1B XS VDD VSS iqm_xor
xx2 LIP LIN LQN LQP D2 D2B XS VDD VSS iqm_xor
xx3 LQN LQP LIP LIN D3 D3B XS VDD VSS iqm_xor
xavg XS AVG VSS iqm_avg
* tap decoders: F0..F7 from TAP2..0 (within an octet), C0..C7 from TAP5..3 (the octet), with complements
xt0b TAP0 VSS VSS VDD VDD T0B sky130_fd_sc_hd__inv_1
xt1b TAP1 VSS VSS VDD VDD T1B sky130_fd_sc_hd__inv_1
xt2b TAP2 VSS VSS VDD VDD T2B sky130_fd_sc_hd__inv_1
xt3b TAP3 VSS VSS VDD VDD T3B sky130_fd_sc_hd__inv_1
xt4b TAP4 VSS VSS VDD VDD T4B sky130_fd_sc_hd__inv_1
xt5b TAP5 VSS VSS VDD VDD T5B sky130_fd_sc_hd__inv_1
xf0 TAP2 TAP1 TAP0 VSS VSS VDD VDD F0 sky130_fd_sc_hd__nor3_1
xf0b F0 VSS VSS VDD VDD F0B sky130_fd_sc_hd__inv_1
xf1 TAP2 TAP1 T0B VSS VSS VDD VDD F1 sky130_fd_sc_hd__nor3_1
xf1b F1 VSS VSS VDD VDD F1B sky130_fd_sc_hd__inv_1
xf2 TAP2 T1B TAP0 VSS VSS VDD VDD F2 sky130_fd_sc_hd__nor3_1
xf2b F2 VSS VSS VDD VDD F2B sky130_fd_sc_hd__inv_1
xf3 TAP2 T1B T0B VSS VSS VDD VDD F3 sky130_fd_sc_hd__nor3_1
xf3b F3 VSS VSS VDD VDD F3B sky130_fd_sc_hd__inv_1
xf4 T2B TAP1 TAP0 VSS VSS VDD VDD F4 sky130_fd_sc_hd__nor3_1
xf4b F4 VSS VSS VDD VDD F4B sky130_fd_sc_hd__inv_1
xf5 T2B TAP1 T0B VSS VSS VDD VDD F5 sky130_fd_sc_hd__nor3_1
xf5b F5 VSS VSS VDD VDD F5B sky130_fd_sc_hd__inv_1
xf6 T2B T1B TAP0 VSS VSS VDD VDD F6 sky130_fd_sc_hd__nor3_1
xf6b F6 VSS VSS VDD VDD F6B sky130_fd_sc_hd__inv_1
xf7 T2B T1B T0B VSS VSS VDD VDD F7 sky130_fd_sc_hd__nor3_1
xf7b F7 VSS VSS VDD VDD F7B sky130_fd_sc_hd__inv_1
xc0 TAP5 TAP4 TAP3 VSS VSS VDD VDD C0 sky130_fd_sc_hd__nor3_1
xc0b C0 VSS VSS VDD VDD C0B sky130_fd_sc_hd__inv_1
xc1 TAP5 TAP4 T3B VSS VSS VDD VDD C1 sky130_fd_sc_hd__nor3_1
xc1b C1 VSS VSS VDD VDD C1B sky130_fd_sc_hd__inv_1
xc2 TAP5 T4B TAP3 VSS VSS VDD VDD C2 sky130_fd_sc_hd__nor3_1
xc2b C2 VSS VSS VDD VDD C2B sky130_fd_sc_hd__inv_1
xc3 TAP5 T4B T3B VSS VSS VDD VDD C3 sky130_fd_sc_hd__nor3_1
xc3b C3 VSS VSS VDD VDD C3B sky130_fd_sc_hd__inv_1
xc4 T5B TAP4 TAP3 VSS VSS VDD VDD C4 sky130_fd_sc_hd__nor3_1
xc4b C4 VSS VSS VDD VDD C4B sky130_fd_sc_hd__inv_1
xc5 T5B TAP4 T3B VSS VSS VDD VDD C5 sky130_fd_sc_hd__nor3_1
xc5b C5 VSS VSS VDD VDD C5B sky130_fd_sc_hd__inv_1
xc6 T5B T4B TAP3 VSS VSS VDD VDD C6 sky130_fd_sc_hd__nor3_1
xc6b C6 VSS VSS VDD VDD C6B sky130_fd_sc_hd__inv_1
xc7 T5B T4B T3B VSS VSS VDD VDD C7 sky130_fd_sc_hd__nor3_1
xc7b C7 VSS VSS VDD VDD C7B sky130_fd_sc_hd__inv_1
* ladder: L0 = tap 0 ... L64 (the top of the last octet), VT the selected tap
xends ENI ENB L0 L64 VDD VSS iqm_lad_ends
xo0 L0 L8 F0 F1 F2 F3 F4 F5 F6 F7 F0B F1B F2B F3B F4B F5B F6B F7B C0 C0B VT VDD VSS iqm_oct
xo1 L8 L16 F0 F1 F2 F3 F4 F5 F6 F7 F0B F1B F2B F3B F4B F5B F6B F7B C1 C1B VT VDD VSS iqm_oct
xo2 L16 L24 F0 F1 F2 F3 F4 F5 F6 F7 F0B F1B F2B F3B F4B F5B F6B F7B C2 C2B VT VDD VSS iqm_oct
xo3 L24 L32 F0 F1 F2 F3 F4 F5 F6 F7 F0B F1B F2B F3B F4B F5B F6B F7B C3 C3B VT VDD VSS iqm_oct
xo4 L32 L40 F0 F1 F2 F3 F4 F5 F6 F7 F0B F1B F2B F3B F4B F5B F6B F7B C4 C4B VT VDD VSS iqm_oct
xo5 L40 L48 F0 F1 F2 F3 F4 F5 F6 F7 F0B F1B F2B F3B F4B F5B F6B F7B C5 C5B VT VDD VSS iqm_oct
xo6 L48 L56 F0 F1 F2 F3 F4 F5 F6 F7 F0B F1B F2B F3B F4B F5B F6B F7B C6 C6B VT VDD VSS iqm_oct
xo7 L56 L64 F0 F1 F2 F3 F4 F5 F6 F7 F0B F1B F2B F3B F4B F5B F6B F7B C7 C7B VT VDD VSS iqm_oct
* comparator: AVG above V(TAP) gives CMP = 1
xcmp AVG VT CLK ENB CMP VDD VSS iqm_cmp
* count chains: six divide-by-two stages on LO_IP and on LO_QP, a kit buffer to each output
xci1 LIP ENI ENB ID1 VDD VSS iqm_tff
xci2 ID1 ENI ENB ID2 VDD VSS iqm_tff
xci3 ID2 ENI ENB ID3 VDD VSS iqm_tff
xci4 ID3 ENI ENB ID4 VDD VSS iqm_tff
xci5 ID4 ENI ENB ID5 VDD VSS iqm_tff
xci6 ID5 ENI ENB ID6 VDD VSS iqm_tff
xbci ID6 VSS VSS VDD VDD CNT_I sky130_fd_sc_hd__buf_2
xcq1 LQP ENI ENB QD1 VDD VSS iqm_tff
xcq2 QD1 ENI ENB QD2 VDD VSS iqm_tff
xcq3 QD2 ENI ENB QD3 VDD VSS iqm_tff
xcq4 QD3 ENI ENB QD4 VDD VSS iqm_tff
xcq5 QD4 ENI ENB QD5 VDD VSS iqm_tff
xcq6 QD5 ENI ENB QD6 VDD VSS iqm_tff
xbcq QD6 VSS VSS VDD VDD CNT_Q sky130_fd_sc_hd__buf_2
* dummies: the first stage on LO_IN's and LO_QN's gates, so all four input gates drive the same load
xdmin LIN ENI ENB DMIN VDD VSS iqm_tff
xdmqn LQN ENI ENB DMQN VDD VSS iqm_tff
.ends iq_monitor
