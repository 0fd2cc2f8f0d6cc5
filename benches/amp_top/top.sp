katydid-lo detector bench: pll_top in calibration, band 8, AMP @AMP@, TGT 3 (filled by benches/amp_top.tcl)
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/pll_top.spice"
vdd vdd 0 {vdd}
@INST@
* mixer load
cli lo_ip 0 150f
cin lo_in 0 150f
cqi lo_qp 0 150f
cqn lo_qn 0 150f
* static codes
@CODES@
* blocks on as in calibration, reference idle, divider in reset
vbias bias_en 0 {vdd}
vref ref 0 0
vrstn rstn 0 0
* pump off, VTUNE mid window as the chain deck
vcpen cpen 0 0
vvthold vthold 0 0
vvtune vtune 0 {0.5*vdd}
* detector on, its clock at REF/2
vden det_en 0 {vdd}
vdclk det_clk 0 pulse(0 {vdd} @TCLK@ 100p 100p 9.9n 20n)
* differential kick
.ic v(outp)={0.5*vdd+0.2} v(outn)={0.5*vdd-0.2}
.options method=trap
.control
save v(outp) v(outn) v(det_clk) v(amp_hi) v(x1.xamp.envs) v(x1.xamp.ref) v(vtune)
tran 3.9973p @TSTOP@ 0 3.9973p
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(outp) v(outn) v(det_clk) v(amp_hi) v(x1.xamp.envs) v(x1.xamp.ref) v(vtune)
echo katydid run complete
.endc
.end
