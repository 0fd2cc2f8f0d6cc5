* selftest case @NAME@: @WHAT@
* synthetic I/Q at @FLO@ Hz, logic in d_cosim (tb/iqmon_cosim.sv)
.include "@HEADER@"
.include "@NETLIST@"
.param f = @FLO@
.param per = {1/f}
.param tr = 30p
vdd vdd 0 {vdd}
* line sources
@SOURCES@
xdip sip lo_ip vdd 0 lo_buf_drv
xdin sin lo_in vdd 0 lo_buf_drv
xdqp sqp lo_qp vdd 0 lo_buf_drv
xdqn sqn lo_qn vdd 0 lo_buf_drv
cmip lo_ip 0 150f
cmin lo_in 0 150f
cmqp lo_qp 0 150f
cmqn lo_qn 0 150f
cwip lo_ip 0 21f
cwin lo_in 0 21f
cwqp lo_qp 0 21f
cwqn lo_qn 0 21f
* REF 100 MHz, first rise 2 ns
vref ref 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xmon lo_ip lo_in lo_qp lo_qn en sel tapa5 tapa4 tapa3 tapa2 tapa1 tapa0 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0
+ clk cmpa cmpb cnt_i cnt_q vdd 0 iq_monitor
* output wires, as spice/pll_top.spice
cwclk clk 0 16f
cwcmpa cmpa 0 16f
cwcmpb cmpb 0 16f
cwci cnt_i 0 16f
cwcq cnt_q 0 16f
* the logic
aadc [ref clk cmpa cmpb cnt_i cnt_q] [ref_d clk_d cmpa_d cmpb_d cnti_d cntq_d] mon_adc
.model mon_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
amon [ref_d clk_d cmpa_d cmpb_d cnti_d cntq_d] [r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d valid_d flag_d done_d en_d
+ sel_d tapa5_d tapa4_d tapa3_d tapa2_d tapa1_d tapa0_d tapb5_d tapb4_d tapb3_d tapb2_d tapb1_d tapb0_d] iqmon
.model iqmon d_cosim(simulation="ivlng" sim_args=["@VVP@"] delay=10p)
adac [r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d valid_d flag_d done_d en_d sel_d tapa5_d tapa4_d tapa3_d tapa2_d
+ tapa1_d tapa0_d tapb5_d tapb4_d tapb3_d tapb2_d tapb1_d tapb0_d] [r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en
+ sel tapa5 tapa4 tapa3 tapa2 tapa1 tapa0 tapb5 tapb4 tapb3 tapb2 tapb1 tapb0] mon_dac
.model mon_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
.options method=trap klu
.control
* trtol 4, not xspice's 1 (7 moved the 5 degree reading at ff_cold)
set xtrtol=4
save v(en) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(valid) v(flag) v(done) v(cnt_i) v(cnt_q) v(clk)
tran 10p @TSTOP@ 0 10p
meas tran en_max max v(en)
meas tran en_at_end find v(en) at=@TREAD@
meas tran r7 find v(r7) at=@TREAD@
meas tran r6 find v(r6) at=@TREAD@
meas tran r5 find v(r5) at=@TREAD@
meas tran r4 find v(r4) at=@TREAD@
meas tran r3 find v(r3) at=@TREAD@
meas tran r2 find v(r2) at=@TREAD@
meas tran r1 find v(r1) at=@TREAD@
meas tran r0 find v(r0) at=@TREAD@
meas tran valid find v(valid) at=@TREAD@
meas tran flag find v(flag) at=@TREAD@
meas tran done find v(done) at=@TREAD@
meas tran t_done when v(en)=@VMID@ fall=1
meas tran t_en when v(en)=@VMID@ rise=1
meas tran cnti_pp pp v(cnt_i) from=10n to=@TREAD@
meas tran cntq_pp pp v(cnt_q) from=10n to=@TREAD@
rusage tranpoints accept rejected traniter trantime
echo "katydid run complete"
.endc
.end
