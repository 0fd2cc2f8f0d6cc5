katydid-lo loop bench: the whole transistor loop, @WHAT@ (filled by benches/loop.tcl)
@COMMON@
x1 ref rstn vdd cpen vthold p3 p2 p1 p0 band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 0 vdd vdd 0 0
+ icp2 icp1 icp0 fdiv vtune cpout outp outn lo_ip lo_in lo_qp lo_qn up dn ref_dly fdiv_dly tune_lo tune_hi amp_hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iqclk iqcmpa iqcmpb iqcnti iqcntq vdd 0 pll_top
* as in lock: BIAS_EN high, TGT 3 (reset), detector and monitor off
* logic input on AMP_HI
chi amp_hi 0 2f
* divider release, MASH clocked @MASHPRE@ times
vrstn rstn 0 pwl(0 0 @TREL@ 0 @TRELR@ {vdd})
@MASH@
* start in lock, FLAG closes the loop
aflagin [fdiv] [fdiv_d] adc_fdiv
.model adc_fdiv adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
aflaghi hi_d pull1
.model pull1 d_pullup(load=0)
aflaglo lo_d pull0
.model pull0 d_pulldown(load=0)
@FLAGCHAIN@
.model dff_flag d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
aflagout [flag_d] [flag] dac_flag
.model dac_flag dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
* TCAP holds the FLAG time
btnow tnow 0 v=time*1e9
bflagb flagb 0 v={vdd}-v(flag)
stcap tnow tcap flagb 0 sw_track
.model sw_track sw(vt={0.5*vdd} vh=0.01 ron=10 roff=1e15)
ctcap tcap 0 1p
* REF through the kit clock buffer
bref refsrc 0 v=v(flag)>{0.5*vdd} ? {0.5*vdd}*(1+tanh(35*sin(2*pi*1e8*(time-v(tcap)*1e-9+@TBUF@-@STEP@)))) : 0
* buffer supply
vddref vddref 0 {vdd}
xrefbuf refsrc 0 0 vddref vddref ref sky130_fd_sc_hd__clkbuf_4
@KITCELLS@
vcpen cpen 0 {vdd}
bvthold vthold 0 v={vdd}-v(flag)
vhold vhold 0 @VCPOUT@
shold cpout vhold flagb 0 sw_hold
.model sw_hold sw(vt={0.5*vdd} vh=0.01 ron=1 roff=1e13)
@IC@
* sparse, no bypass, doc/design-notes.md
.options method=trap
.control
save v(ref) v(fdiv) v(vtune) v(cpout) v(x1.xlf.xrc.r2c2) v(flag) i(vdd) v(tcap) v(outp) v(outn) v.x1.vsvco#branch v.x1.vsamp#branch v.x1.vsdiv2#branch v.x1.vslobuf#branch v.x1.vsmmd#branch v.x1.vspfd#branch v.x1.vscp#branch v.x1.vsbias#branch v.x1.vsiqm#branch
tran 3.9973p @TSTOP@ 0 3.9973p
set wr_singlescale
set wr_vecnames
* filter state nodes
wrdata @WAVE@ v(ref) v(fdiv) v(vtune) v(cpout) v(x1.xlf.xrc.r2c2) v(flag) i(vdd) v(tcap) v.x1.vsvco#branch v.x1.vsamp#branch v.x1.vsdiv2#branch v.x1.vslobuf#branch v.x1.vsmmd#branch v.x1.vspfd#branch v.x1.vscp#branch v.x1.vsbias#branch v.x1.vsiqm#branch
echo katydid run complete
.endc
.end
