katydid-lo model bench: the VCO tank as the loop loads it, at static codes (filled by tcl/modeldecks.tcl)
* tank as pll_top loads it
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
vvt vt 0 0.9
@CODES@
* detector clock, 2 ns
vclk clk 0 pulse(0 {vdd} 0.7n 30p 30p 0.97n 2n)
xcoil  outp outn 0 coil
xvco   outp outn vt band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 vdd 0 lc_vco
xamp   outp outn amp5 amp4 amp3 amp2 amp1 amp0 tgt2 tgt1 tgt0 den clk amp_hi vdd 0 amp_reader
xdiv2  outp outn ip in qp qn vdd vdd 0 div2
* lo_buf input, 7.5k with 56f
rlbip ip lbip 7.5k
clbip lbip 0 56f
rlbin in lbin 7.5k
clbin lbin 0 56f
rlbqp qp lbqp 7.5k
clbqp lbqp 0 56f
rlbqn qn lbqn 7.5k
clbqn lbqn 0 56f
* differential kick
ikick outn outp pulse(0 2m 50p 20p 20p 100p 1)
.control
set num_threads=1
option method=trap
save v(outp) v(outn) v(amp_hi)
@POINTS@
echo katydid run complete
.endc
.end
