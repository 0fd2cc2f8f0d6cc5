katydid-lo spur bench: the VCO with the loads its tank sees in pll_top, VTUNE forced (filled by benches/spur.tcl)
* tank and its loads as in pll_top, no MMD, doc/notes/spur.md
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
xcoil  outp outn 0 coil
* tank wiring
cwtank_p outp 0 7.9f
cwtank_n outn 0 7.9f
cwdiv_p  outp 0 18.9f
cwdiv_n  outn 0 18.9f
xvco   outp outn vtune band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 vdd 0 lc_vco
* detector off, as in lock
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
* CK_MMD wire and MMD clock pins
cwck   ck_mmd 0 8f
cmmdck ck_mmd 0 20f
@CODES@
@VTUNE@
* differential kick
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
