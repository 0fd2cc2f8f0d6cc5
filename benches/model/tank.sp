katydid-lo model bench: the VCO tank as the loop loads it, at static codes (filled by tcl/modeldecks.tcl)
* coil + lc_vco + amp_reader (detector on or off, clocked) + div2 + lo_buf + the mixer load, with the wire
* loads spice/pll_top.spice puts on these nets: the load the tank sees in pll_top (the MMD hangs on lo_buf's
* CK_MMD and does not reach the tank). One transient a point: VTUNE, AMP, DET_EN and TGT set by 'alter',
* each run from its own operating point, then a kick.
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
vvt vt 0 0.9
@CODES@
* detector clock: 2 ns period, rising at 0.7 + 2k ns (decisions at 7.7 and 9.7 ns are read)
vclk clk 0 pulse(0 {vdd} 0.7n 30p 30p 0.97n 2n)
xcoil  outp outn 0 coil
xvco   outp outn vt band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 vdd 0 lc_vco
xamp   outp outn amp5 amp4 amp3 amp2 amp1 amp0 tgt2 tgt1 tgt0 den clk amp_hi vdd 0 amp_reader
xdiv2  outp outn ip in qp qn vdd vdd 0 div2
xlobuf ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd vdd vdd 0 lo_buf
cli lo_ip 0 150f
cin lo_in 0 150f
cqi lo_qp 0 150f
cqn lo_qn 0 150f
* start the oscillation with a differential kick
ikick outn outp pulse(0 2m 50p 20p 20p 100p 1)
.control
set num_threads=1
option method=trap
save v(outp) v(outn) v(amp_hi)
@POINTS@
echo katydid run complete
.endc
.end
