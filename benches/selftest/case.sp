* selftest case @NAME@: @WHAT@
* Synthetic I and Q at 2.44 GHz: ideal pulses (30 ps edges) through the lo_buf's own LO drivers
* (lo_buf_drv), each line loaded by the mixer's 150 fF and the LO line's 21 fF, into the iq_monitor cell;
* the logic (tb/iqmon_cosim.sv, rtl/iq_mon.sv) in d_cosim runs one measurement from its own reset.
.include "@HEADER@"
.include "@NETLIST@"
.param f = 2.44e9
.param per = {1/f}
.param tr = 30p
vdd vdd 0 {vdd}
* the four lines' sources (I: IP, IN; Q: QP, QN)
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
* REF, 100 MHz, first rising edge at 2 ns; it is the block's CLK and the logic's clock
vref ref 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xmon lo_ip lo_in lo_qp lo_qn en tap5 tap4 tap3 tap2 tap1 tap0 sel1 sel0 ref cmp cnt_i cnt_q vdd 0 iq_monitor
* the block's outputs' wires to the logic (as in spice/pll_top.spice)
cwcmp cmp 0 16f
cwci cnt_i 0 16f
cwcq cnt_q 0 16f
* the logic
aadc [ref cmp cnt_i cnt_q] [ref_d cmp_d cnti_d cntq_d] mon_adc
.model mon_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
amon [ref_d cmp_d cnti_d cntq_d] [r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d valid_d flag_d done_d en_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d sel1_d sel0_d] iqmon
.model iqmon d_cosim(simulation="ivlng" sim_args=["@VVP@"] delay=10p)
adac [r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d valid_d flag_d done_d en_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d sel1_d sel0_d] [r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en tap5 tap4 tap3 tap2 tap1 tap0 sel1 sel0] mon_dac
.model mon_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
.options method=trap klu
.tran 10p @TSTOP@
.control
run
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
meas tran cnti_pp pp v(cnt_i) from=100n to=@TREAD@
meas tran cntq_pp pp v(cnt_q) from=100n to=@TREAD@
echo "katydid run complete"
.endc
.end
