* behavioural loop cold start, filled by tcl/modeldecks.tcl
@PARAMS@
.model vco_lc katydid_vco_lc @VCOPARAMS@
* divider delay as a d_buffer, not d_cosim
.model mcos d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1e-12

* reference and delayed copy
vzero vzero 0 0
aref   %v(vzero) ref refosc
.model refosc d_osc cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12
arefd  ref ref_dly dly_ref
afdivd fdiv fdiv_dly dly_fdiv
.model dly_ref d_buffer rise_delay={t_dly} fall_delay={t_dly} input_load=1e-15
.model dly_fdiv d_buffer rise_delay={t_fdly} fall_delay={t_fdly} input_load=1e-15

* pfd
apu    one pullup1
.model pullup1 d_pullup load=1e-15
aup    one ref  NULL rst up NULL dff_pfd
adn    one fdiv NULL rst dn NULL dff_pfd
arst   [up dn] rst and_rst
.model dff_pfd d_dff clk_delay={t_pfd} set_delay={t_pfd} reset_delay={t_pfd} ic=0
+ rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15
.model and_rst d_and rise_delay={t_rst} fall_delay=1e-12 input_load=1e-15

* logic and divider
* power-on reset
vrst vrst 0 pwl(0 0 50n 0 50.1n 1)
arst0  [vrst] [rstn] adc01
acos [raw ref rstn ref_dly fdiv fdiv_dly up dn amp_hi tune_lo tune_hi]
+    [fdiv0 band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 tgt2 tgt1 tgt0 det_en det_clk
+     icp2 icp1 icp0 vt_hold cp_en mmd_rstn bias_en lock lol amp_err band_err
+     dr4 dr3 dr2 dr1 dr0] mcos
* divider delay
afdiv  fdiv0 fdiv dly_div
.model dly_div d_buffer rise_delay={t_div} fall_delay={t_div} input_load=1e-15

* logic outputs
adac [band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 tgt2 tgt1 tgt0 det_en icp2 icp1 icp0
+     vt_hold cp_en bias_en lock amp_err lol band_err]
+    [b3 b2 b1 b0 a5 a4 a3 a2 a1 a0 g2 g1 g0 vdet i2 i1 i0 vhold vcpen vbias vlock vamperr vlol vbanderr] dac01
.model dac01 dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1e-15 t_rise=10p t_fall=10p
bband vband 0 v = 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)
bamp  vamp  0 v = 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)
btgt  vtgt  0 v = 4*v(g2) + 2*v(g1) + v(g0)
bicp  vicp  0 v = 4*v(i2) + 2*v(i1) + v(i0)

* vco
nvco   vtune vband vamp vdet fi vpp vco_lc
* divided rate, 1 ps bridges
adrate [dr4 dr3 dr2 dr1 dr0] [r4 r3 r2 r1 r0] dac_rate
.model dac_rate dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1e-15 t_rise=1p t_fall=1p
bfo    fo 0 v = v(fi) / max(16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0), 1)
aosc   %v(fo) raw dosc
* 1 GHz per volt
.model dosc d_osc cntl_array=[0 1e-3 10] freq_array=[1 1e6 1e10] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12

* detector
bthr   vthr 0 v = v(vtgt) > 6.5 ? {vth7} : {vth3} + 0.1*(v(vtgt) - 3)
bcmp   vcmp 0 v = v(vpp) > v(vthr) ? 1 : 0
acmp   [vcmp] [cmp] adc01
.model adc01 adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
aclkg  [det_clk det_en] det_clkg and1p
adet   cmp det_clkg NULL NULL amp_hi NULL dff_det
.model dff_det d_dff clk_delay={t_det} set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15
.model and1p d_and rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15

* pump, Icp = icp0 + icp1 code
abup   [up] [vup] dac_cp
abdn   [dn] [vdn] dac_cp
.model dac_cp dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise={t_cp} t_fall={t_cp}
bcp    0 cpout i = v(vcpen) * (1 - v(vhold)) * ({icp0} + {icp1}*v(vicp))
+        * ((1 + cp_mm/2)*v(vup)*min(max((vcp_hi - v(cpout))/0.05, 0), 1)
+         - (1 - cp_mm/2)*v(vdn)*min(max((v(cpout) - vcp_lo)/0.05, 0), 1))
+        + v(vcpen) * v(vhold) * ({vpark} - v(cpout)) / {rpark}
+        + (1 - v(vcpen)) * v(vhold) * {gpark0} * ({vpark0} - v(cpout))

* window comparator
bwlo   vwlo 0 v = v(vcpen) * (v(cpout) < {vwin_lo} ? 1 : 0)
bwhi   vwhi 0 v = v(vcpen) * (v(cpout) > {vwin_hi} ? 1 : 0)
awin   [vwlo vwhi] [tune_lo tune_hi] adc01

* loop filter
cf1    cpout 0 {c1f}
rf2    cpout vc2 {r2f}
cf2    vc2 0 {c2f}
rf3    cpout vtune {r3f}
cf3    vtune 0 {c3f}

* probes
abref  [ref fdiv] [refa fdiva] dac01
alockd lock lockd dly_after
aaed   amp_err amperrd dly_after
abed   band_err banderrd dly_after
.model dly_after d_buffer rise_delay={t_after} fall_delay=1e-12 input_load=1e-15
abstop [lockd amperrd banderrd] [vlockd vamperrd vbanderrd] dac01

* cold start
.ic v(cpout)=0 v(vc2)=0 v(vtune)=0
* reltol 1e-3, max step 0.5 ns, doc/design-notes.md
.options method=trap reltol=1e-3
.tran 1n {tstop} 0 0.5n
.param tref = {1/fref}
.csparam tref = {tref}

.control
set num_threads=1
pre_osdi @OSDI@
esave none
save v(vtune) v(cpout) v(refa) v(fdiva) v(vband) v(vamp) v(vicp) v(vlock) v(vbias) v(vamperr) v(vlol) v(vbanderr) v(vlockd) v(vamperrd) v(vbanderrd) v(vdet) v(vhold) v(vpp)
@STOP@
run
@MEASURE@
echo katydid run complete
.endc
.end
