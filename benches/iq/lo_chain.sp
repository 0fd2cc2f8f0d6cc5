katydid-lo iq and monitor benches: the divide-by-two to the mixer inputs (filled by benches/iq.tcl)
* The same circuit in both benches; only what drives the monitor's controls differs (the script's part).
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
* The VCO as its tank seen from the divider: a 1.2 Vpp differential sine at @FVCO@ Hz (0.3 V a side about
* the tank's common mode, VDD/2 for the complementary core) behind 184 ohm a side, the tank's loss
* resistance Q w L = 10 x 2 pi 4.88 GHz x 1.2 nH = 368 ohm differential (benches/div2.sp), and the
* VCO-to-divider wire of spice/pll_top.spice (200 um of 1 um met3, 18.9 fF a side).
vinp sinp 0 sin({0.5*vdd} 0.3 @FVCO@)
vinn sinn 0 sin({0.5*vdd} -0.3 @FVCO@)
rsp sinp inp 184
rsn sinn inn 184
cwinp inp 0 18.9f
cwinn inn 0 18.9f
xdiv2 inp inn ip in qp qn vdd vdd 0 div2
* divider to buffers: the top level's wires, 50 um met2 side by side (6 fF each)
cwip ip 0 6f
cwin in 0 6f
cwqp qp 0 6f
cwqn qn 0 6f
xlobuf ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd vdd vdd 0 lo_buf
* the mixer's 150 fF and the LO lines' 21 fF (150 um met3 side by side) on each LO output
clip lo_ip 0 171f
clin lo_in 0 171f
clqp lo_qp 0 171f
clqn lo_qn 0 171f
* CK_MMD: its 8 fF wire and the mmd's clock input, 16 fF (as benches/div2.sp)
cck ck_mmd 0 24f
* the I/Q monitor on the four mixer inputs
@MONITOR@
@CONTROLS@
* the latches start apart about div2's mean output level, so lo_buf's AC-coupled inputs start near their
* settled bias (benches/lo_buf.sp)
.ic v(ip)=1.65 v(in)=1.45 v(qp)=1.65 v(qn)=1.45
* KLU as the matrix solver, not Sparse 1.3 (ngspice's default here): the iq bench reads the same error
* (tt 0.14372 deg with either; samples 1, 2 within 0.003 deg), and the monitor's many devices run faster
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
