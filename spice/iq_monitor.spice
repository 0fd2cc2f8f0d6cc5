* i/q phase monitor, doc/notes/monitor.md
* V(TAP) = VDD (148 + TAP) / 360, D = 8e
* kitcells: sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_1
.subckt iq_monitor LO_IP LO_IN LO_QP LO_QN EN SEL TAPA5 TAPA4 TAPA3 TAPA2 TAPA1 TAPA0 TAPB5 TAPB4 TAPB3 TAPB2
+ TAPB1 TAPB0 CLK CMPA CMPB CNT_I CNT_Q VDD VSS
* enable
xben EN VSS VSS VDD VDD ENI sky130_fd_sc_hd__buf_2
xenb ENI VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
* input gates, lines inverted
xinip LO_IP ENI LIP VDD VSS iqm_in
xinin LO_IN ENI LIN VDD VSS iqm_in
xinqp LO_QP ENI LQP VDD VSS iqm_in
xinqn LO_QN ENI LQN VDD VSS iqm_in
* xor paths, xnor via LQN
xx0 LIP LIN LQP LQN X0 VDD VSS iqm_xor
xx1 LQP LQN LIP LIN X1 VDD VSS iqm_xor
xx2 LIP LIN LQN LQP X2 VDD VSS iqm_xor
xx3 LQN LQP LIP LIN X3 VDD VSS iqm_xor
* averagers, precharged to MID
xmid MID ENI VDD VSS iqm_mid
xa0 X0 ENI ENB MID AV0 VDD VSS iqm_avg
xa1 X1 ENI ENB MID AV1 VDD VSS iqm_avg
xa2 X2 ENI ENB MID AV2 VDD VSS iqm_avg
xa3 X3 ENI ENB MID AV3 VDD VSS iqm_avg
* sel mux
xselb SEL VSS VSS VDD VDD SELB sky130_fd_sc_hd__inv_1
xma AV0 AV2 SEL SELB INA VDD VSS iqm_mux
xmb AV1 AV3 SEL SELB INB VDD VSS iqm_mux
* tap dacs
xdaca TAPA5 TAPA4 TAPA3 TAPA2 TAPA1 TAPA0 ENI ENB VTA VDD VSS iqm_dac
xdacb TAPB5 TAPB4 TAPB3 TAPB2 TAPB1 TAPB0 ENI ENB VTB VDD VSS iqm_dac
* comparators, decide on CLK fall
xcmpa INA VTA CLK ENB CMPA VDD VSS iqm_cmp
xcmpb INB VTB CLK ENB CMPB VDD VSS iqm_cmp
* count chains, CLK from stage 4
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
* dummy stages, equal line load
xdmin LIN ENI ENB DMIN VDD VSS iqm_tff
xdmqn LQN ENI ENB DMQN VDD VSS iqm_tff
.ends iq_monitor
