katydid-lo model bench: the VCO tank as the loop loads it, at static codes (filled by tcl/modeldecks.tcl)
* coil + lc_vco + amp_reader (detector on or off, clocked) + div2 loaded by lo_buf's input, with the wire
* loads spice/pll_top.spice puts on these nets: the load the tank sees in pll_top. One transient a point:
* VTUNE, AMP, DET_EN and TGT set by 'alter', each run from its own operating point, then a kick.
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
* lo_buf's input, each pin: its admittance at 2.45 GHz (tt, AC), 7.5k in series with 56f; with the whole
* lo_buf and the mixer load in its place f moved by at most 0.7 MHz and the swing by 0.2 mV (tune0, s3_19,
* s3_20, swing8 at tt), and each point ran in 0.7 of the time
rlbip ip lbip 7.5k
clbip lbip 0 56f
rlbin in lbin 7.5k
clbin lbin 0 56f
rlbqp qp lbqp 7.5k
clbqp lbqp 0 56f
rlbqn qn lbqn 7.5k
clbqn lbqn 0 56f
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
