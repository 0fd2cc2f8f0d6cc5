katydid-lo loop bench: the loaded VCO with VTUNE forced, pump off (filled by benches/loop.tcl)
@COMMON@
x1 ref rstn vdd cpen vthold p3 p2 p1 p0 band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 0 vdd vdd 0 0
+ icp2 icp1 icp0 fdiv vtune cpout outp outn lo_ip lo_in lo_qp lo_qn up dn ref_dly fdiv_dly tune_lo tune_hi amp_hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iqclk iqcmpa iqcmpb iqcnti iqcntq vdd 0 pll_top
* as in lock: BIAS_EN high, TGT 3 (reset), detector and monitor off
* logic input on AMP_HI
chi amp_hi 0 2f
* reference idle, divider in reset, pump off
vref ref 0 0
vrstn rstn 0 0
vcpen cpen 0 0
vvthold vthold 0 0
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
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
