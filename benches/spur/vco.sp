katydid-lo spur bench: the VCO with the loads its tank sees in pll_top, VTUNE forced (filled by benches/spur.tcl)
* The tank, its wiring and everything on its nets as in spice/pll_top.spice (coil, lc_vco, the detector off,
* div2 and its load lo_buf with the mixer's 150 fF a line). The MMD behind lo_buf's CK_MMD and the PFD, pump,
* filter and bias are left out: none is on the tank's nets. With them (the loop bench's benches/loop/chain.sp)
* a run cost 22 s against 7 s here, for 4.777147 against 4.777145 GHz (tt, band 8, code 25, VTUNE 0.9 V;
* doc/notes/spur.md). CK_MMD keeps its wire and a stand-in for the MMD's clock pins. The loop bench's VCO runs
* use this deck too (same band, code, VLOCK and gain as chain.sp at tt, ss_hot and ff_cold; doc/notes/cost.md).
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
xcoil  outp outn 0 coil
* tank wiring and the wire to the divider, as pll_top
cwtank_p outp 0 7.9f
cwtank_n outn 0 7.9f
cwdiv_p  outp 0 18.9f
cwdiv_n  outn 0 18.9f
xvco   outp outn vtune band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 vdd 0 lc_vco
* detector present and off (DET_EN = 0, its clock and target low), as in lock
xamp   outp outn amp5 amp4 amp3 amp2 amp1 amp0 0 0 0 0 0 amp_hi vdd 0 amp_reader
xdiv2  outp outn ip in qp qn vdd vdd 0 div2
cwip   ip 0 6f
cwin   in 0 6f
cwqp   qp 0 6f
cwqn   qn 0 6f
xlobuf ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd vdd vdd 0 lo_buf
cwloip lo_ip 0 21f
cwloin lo_in 0 21f
cwloqp lo_qp 0 21f
cwloqn lo_qn 0 21f
cli lo_ip 0 150f
cin lo_in 0 150f
cqi lo_qp 0 150f
cqn lo_qn 0 150f
* CK_MMD: its 100 um wire (8 fF) and the MMD's clock pins (first cell's TSPC stages, the P-register and
* control gates: about 10 gates of 1 um, 2 fF each)
cwck   ck_mmd 0 8f
cmmdck ck_mmd 0 20f
@CODES@
@VTUNE@
* start the oscillation with a differential kick
.ic v(outp)={0.5*vdd+0.2} v(outn)={0.5*vdd-0.2}
.options method=trap
.control
save v(outp) v(outn)
tran 3.9973p @TSTOP@ 0 3.9973p
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(outp) v(outn)
echo katydid run complete
.endc
.end
