* iq_monitor: I/Q phase monitor for the LO lines. The logic (rtl/iq_mon.sv) searches its DAC.
* Ports (fixed, doc: common interface): LO_IP LO_IN LO_QP LO_QN  the lo_buf outputs at the mixer inputs
*   EN        high runs the block; low: nothing toggles, the DAC's path from VDD is open, leakage only
*   TAP5..0   comparator threshold, V(TAP) = VDD x (148 + TAP) / 360 (TAP 32 = VDD/2, a step VDD/360)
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
*   of the paths, the comparator's offset, the DAC's offset) and what swaps sign with A and B (the
*   paths' A/B asymmetry, F8).
* - iqm_avg: the selected XB through 50 kohm into 57 fF (M), then 10 kohm into 57 fF (AVG); the 50 kohm
*   keeps the gates' own resistance a small share; poles ~2.9 ns and ~0.5 ns.
* - iqm_dac: a 6-bit R-2R of 10 kohm res_high_po_0p69 units (2R two units in series) driven by CMOS
*   inverters from VDD and VSS (ratio-metric with VDD), its output through three more units (the DAC
*   branch 40 kohm, G_c / G_tot = 64/360), and 17.3 kohm to each rail (148/360 each): VT's impedance 7.1
*   kohm; 61..154 uA at 1.8 V by code. 39 transistors, where the 64-tap ladder, its 72 switches and
*   its kit-cell decoders were 286 (of 601 in the block, now 354), static during a reading.
* - iqm_cmp: nfet StrongARM with AVG on INP and VT on INN, NAND SR latch, buffer.
* EN, ENB: a kit buffer and inverter; the SEL decoder is kit NOR and inverter cells.
* kitcells: sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1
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
* DAC: VT = VDD x (148 + TAP) / 360, a 6-bit R-2R of res_high_po driven by TAP5..0 and scaled into the
* window by a resistor to each rail; EN = 0 opens the path from VDD and puts the DAC's drivers at VSS
xdac TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 ENI ENB VT VDD VSS iqm_dac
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
