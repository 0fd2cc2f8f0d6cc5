* iq_monitor: I/Q phase monitor for the LO lines. The logic (rtl/iq_mon.sv) searches its two DACs.
* Ports (fixed, doc: common interface): LO_IP LO_IN LO_QP LO_QN  the lo_buf outputs at the mixer inputs
*   EN        high runs the block: the four averagers from their precharge, the count chains; low: nothing
*             toggles, the averaged nodes held at VDD/2, CLK, CNT_I, CNT_Q low, the DACs' static paths open
*   SEL       0: T0 on comparator A, T1 on B; 1: T2 on A, T3 on B
*   TAPA5..0  comparator A's threshold, V(TAPA) = VDD x (148 + TAPA) / 360 (32 = VDD/2, a step VDD/360)
*   TAPB5..0  comparator B's, the same
*   CLK       LO_IP / 16 (the I chain's fourth stage), buffered for the logic; the comparators reset while
*             it is high and decide on its falling edge
*   CMPA CMPB 1 when the comparator's averaged node is above its V(TAP); held from shortly after a falling
*             CLK edge until the next one
*   CNT_I CNT_Q  LO_IP and LO_QP divided by 64 (TSPC), low while EN = 0
*   VDD VSS
* The four readings, each with its own XOR path and averager, all running at once:
*   T0 XOR A = I, B = Q;  T1 XOR A = Q, B = I;  T2 XNOR A = I, B = Q;  T3 XNOR A = Q, B = I.
* An XOR average is VDD x phi / 180 (phi = 90 + e, Q e degrees late): the XOR readings are 32 + 2e taps, the
* XNOR readings 32 - 2e, and D = (TA0 - TA2) + (TB1 - TB3) = 8e, 1/8 degree a count. Each comparator searches
* one XOR/XNOR pair, so its own offset, the kickback onto its input and its DAC's offset drop out of its
* pair's difference; what swaps with A and B (the gates' A/B asymmetry, F8) drops out between the pairs.
* How it reads (the sizes' reasons are beside the devices in the leaves, xschem/iq_monitor/):
* - iqm_in (x4): NAND2(LO, EN) and two inverters: L = the line inverted, high with EN = 0. Each LO line
*   sees ~12 fF of gate, alike on all four. L clocks a TSPC divide-by-two: the count chains on LO_IP and
*   LO_QP, identical first stages on LO_IN and LO_QN, so the four lines stay loaded alike.
* - iqm_xor (x4): eight transmission gates, A steering B / BB and B steering A / AB onto XB, each input both
*   steering and passed. XB is not restored by an inverter: with pulses of ~100 ps against edges of ~50 ps an
*   inverter's threshold turns a change of width into a larger one (an earlier fast design read +5 degrees
*   as +7.25 at tt); XB is driven from the lines' rails through the gates, and its average is their area.
* - iqm_avg (x4): EN switch, 5 kohm into 240 fF, 20 kohm into 60 fF (poles ~2.0 and ~0.7 ns at tt); EN = 0
*   opens the switch and holds the node at MID (iqm_mid, VDD/2 from two like resistors).
* - iqm_mux (x2): SEL picks the XOR or the XNOR reading of a pair for its comparator.
* - iqm_dac (x2): 6-bit R-2R of 2.5 kohm res_high_po_0p69 units driven by CMOS inverters from VDD and VSS
*   behind a NAND with EN, scaled into the window by a resistor to each rail: VT's impedance 1.78 kohm.
* - iqm_cmp (x2): nfet StrongARM with the averaged node on INP and VT on INN, NAND SR latch, buffer.
* EN, ENB: a kit buffer and inverter; SEL's complement a kit inverter; CLK, CNT_I, CNT_Q kit buffers.
* kitcells: sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_1
.subckt iq_monitor LO_IP LO_IN LO_QP LO_QN EN SEL TAPA5 TAPA4 TAPA3 TAPA2 TAPA1 TAPA0 TAPB5 TAPB4 TAPB3 TAPB2
+ TAPB1 TAPB0 CLK CMPA CMPB CNT_I CNT_Q VDD VSS
* enable: ENI (buffered EN) and ENB
xben EN VSS VSS VDD VDD ENI sky130_fd_sc_hd__buf_2
xenb ENI VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
* input gates: L.. are the lines inverted (high with EN = 0)
xinip LO_IP ENI LIP VDD VSS iqm_in
xinin LO_IN ENI LIN VDD VSS iqm_in
xinqp LO_QP ENI LQP VDD VSS iqm_in
xinqn LO_QN ENI LQN VDD VSS iqm_in
* the four XOR paths, each wired to its lines (two inverted lines leave an XOR as it is); XNOR(I, Q) is
* XOR(I, NOT Q), NOT Q being LO_QN's line (LQN) in place of LO_QP's
xx0 LIP LIN LQP LQN X0 VDD VSS iqm_xor
xx1 LQP LQN LIP LIN X1 VDD VSS iqm_xor
xx2 LIP LIN LQN LQP X2 VDD VSS iqm_xor
xx3 LQN LQP LIP LIN X3 VDD VSS iqm_xor
* the four averagers, precharged to MID while EN = 0
xmid MID ENI VDD VSS iqm_mid
xa0 X0 ENI ENB MID AV0 VDD VSS iqm_avg
xa1 X1 ENI ENB MID AV1 VDD VSS iqm_avg
xa2 X2 ENI ENB MID AV2 VDD VSS iqm_avg
xa3 X3 ENI ENB MID AV3 VDD VSS iqm_avg
* SEL: T0 / T2 on comparator A, T1 / T3 on B
xselb SEL VSS VSS VDD VDD SELB sky130_fd_sc_hd__inv_1
xma AV0 AV2 SEL SELB INA VDD VSS iqm_mux
xmb AV1 AV3 SEL SELB INB VDD VSS iqm_mux
* DACs: VT = VDD x (148 + TAP) / 360; EN = 0 opens their paths from VDD and puts their drivers at VSS
xdaca TAPA5 TAPA4 TAPA3 TAPA2 TAPA1 TAPA0 ENI ENB VTA VDD VSS iqm_dac
xdacb TAPB5 TAPB4 TAPB3 TAPB2 TAPB1 TAPB0 ENI ENB VTB VDD VSS iqm_dac
* comparators on CLK's fall, half its period after its rise (3.2 ns at 2.48 GHz): TAP reaches the pins up
* to 2.2 ns after the rise (the logic's slow-library flow) and a 32-tap DAC step settles to a quarter tap in
* 0.43 ns at ss_hot; a SEL step takes 1.10 ns there (the 15 fF averaged node sharing charge with the
* comparator's input), so the logic skips the decision after it. CMPA, CMPB are out ~0.7 ns after the fall.
* the averaged node above V(TAP) gives 1
xcmpa INA VTA CLK ENB CMPA VDD VSS iqm_cmp
xcmpb INB VTB CLK ENB CMPB VDD VSS iqm_cmp
* count chains: six divide-by-two stages on LO_IP and on LO_QP; CLK from the I chain's fourth stage
xci1 LIP ENI ENB ID1 VDD VSS iqm_tff
xci2 ID1 ENI ENB ID2 VDD VSS iqm_tff
xci3 ID2 ENI ENB ID3 VDD VSS iqm_tff
xci4 ID3 ENI ENB ID4 VDD VSS iqm_tff
xci5 ID4 ENI ENB ID5 VDD VSS iqm_tff
xci6 ID5 ENI ENB ID6 VDD VSS iqm_tff
xbclk ID4 VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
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
