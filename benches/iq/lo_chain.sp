katydid-lo iq and monitor benches: the divide-by-two to the mixer inputs (filled by benches/iq.tcl)
* iq and monitor share it; controls from the script
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
* vco, 1.2 Vpp diff about VDD/2, tank loss 184 ohm a side
vinp sinp 0 sin({0.5*vdd} 0.3 @FVCO@)
vinn sinn 0 sin({0.5*vdd} -0.3 @FVCO@)
rsp sinp inp 184
rsn sinn inn 184
* vco to divider, 200 um met3
cwinp inp 0 18.9f
cwinn inn 0 18.9f
xdiv2 inp inn ip in qp qn vdd vdd 0 div2
* divider to buffers, 50 um met2, 6 fF
cwip ip 0 6f
cwin in 0 6f
cwqp qp 0 6f
cwqn qn 0 6f
xlobuf ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd vdd vdd 0 lo_buf
* mixer 150 fF and lo line 21 fF, 150 um met3
clip lo_ip 0 171f
clin lo_in 0 171f
clqp lo_qp 0 171f
clqn lo_qn 0 171f
* mmd clock 16 fF and wire 8 fF
cck ck_mmd 0 24f
* iq monitor on the mixer inputs
@MONITOR@
@CONTROLS@
* latches apart at div2's mean level, as benches/lo_buf.sp
.ic v(ip)=1.65 v(in)=1.45 v(qp)=1.65 v(qn)=1.45
* klu: iq error as with sparse, monitor faster
.options method=trap klu
.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(ip) v(in) v(qp) v(qn) @SAVE@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(ip) v(in) v(qp) v(qn)
@AFTER@
echo katydid run complete
.endc
.end
