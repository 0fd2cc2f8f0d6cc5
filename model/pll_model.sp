* behavioural loop model, channel 26 transmit, N 24.80
* usage: make model-check, from the repository root

* fitted values
* vco polynomial in v - 0.9
.param c0      = 4.96       $ GHz at 0.9 V
.param c1      = 0.050      $ GHz/V at the VCO
.param c2      = 0.0        $ GHz/V^2
.param c3      = 0.0        $ GHz/V^3
* pump
.param icp     = 100u       $ A, mean of UP and DN
.param cp_mm   = 0.0        $ UP/DN mismatch
.param t_cp    = 20p        $ s, switch edge
.param vcp_lo  = 0.1        $ V, DN compliance
.param vcp_hi  = 1.7        $ V, UP compliance
* filter
.param c1f     = 3p         $ F
.param r2f     = 18k        $ ohm
.param c2f     = 60p        $ F
.param r3f     = 5k         $ ohm
.param c3f     = 1.5p       $ F
* pfd and divider
.param t_rst   = 0.3n       $ s, reset delay
.param t_pfd   = 10p        $ s, clock to output
.param t_div   = 0.5n       $ s, I edge to FDIV
* run
.param fref    = 100e6      $ Hz
.param vt0     = 0.85       $ V, initial VTUNE
.param from_state = 0       $ run from a state
.param v1_0    = 0          $ V, initial CPOUT
.param v2_0    = 0          $ V, initial C2 node
.param v3_0    = 0          $ V, initial VTUNE
.param ref_at  = 0          $ s, first REF edge
.param sw_at   = 0          $ s, step switch time
.param tstop   = 16u        $ s, settle time
.param ref_step = 0         $ s, REF phase step
.param t_step  = 8u         $ s, step time
* divider, FRAC 838861
.model mmd_div d_cosim simulation="ivlng" sim_args=["build/model/mmd_838861.vvp"] delay={t_div}
* end of template values

* first REF edge on the lock FDIV edge
.param tref    = {1/fref}
.param fi0     = {0.5*c0*1e9}
.param ref_t0  = {ref_at > 0 ? ref_at : 23.5/fi0 + t_div}
.param ref_ph0 = {180 - 360*ref_t0*fref}
.param t_sw    = {sw_at > 0 ? sw_at : ref_t0 + floor(t_step/tref)*tref + 0.8*tref}
.param sel_hi  = {ref_step > 0 ? 1 : 0}
.param t_dly   = {max(ref_step, 1p)}

* reference
vzero vzero 0 0
aref   %v(vzero) ref0 refosc
.model refosc d_osc cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={ref_ph0} rise_delay=1e-12 fall_delay=1e-12
* phase step, switched in REF low
arefd  ref0 ref_d dly_step
.model dly_step d_buffer rise_delay={t_dly} fall_delay={t_dly} input_load=1e-15
vsel   vsel 0 pwl(0 0 {t_sw} 0 {t_sw + 1p} {sel_hi})
asel   [vsel] [sel] adc_sel
.model adc_sel adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
anot   sel seln inv1p
amux0  [ref0 seln] m0 and1p
amux1  [ref_d sel] m1 and1p
amux   [m0 m1] ref or1p
.model inv1p d_inverter rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15
.model and1p d_and rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15
.model or1p  d_or  rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15

* pfd
apu    one pullup1
.model pullup1 d_pullup load=1e-15
aup    one ref  NULL rst up NULL dff_pfd
adn    one fdiv NULL rst dn NULL dff_pfd
arst   [up dn] rst and_rst
.model dff_pfd d_dff clk_delay={t_pfd} set_delay={t_pfd} reset_delay={t_pfd} ic=0
+ rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15
.model and_rst d_and rise_delay={t_rst} fall_delay=1e-12 input_load=1e-15

* charge pump, 50 mV compliance fade
abup   [up] [vup] dac_cp
abdn   [dn] [vdn] dac_cp
.model dac_cp dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise={t_cp} t_fall={t_cp}
bcp    0 cpout i = {icp} * ((1 + cp_mm/2)*v(vup)*min(max((vcp_hi - v(cpout))/0.05, 0), 1)
+                        - (1 - cp_mm/2)*v(vdn)*min(max((v(cpout) - vcp_lo)/0.05, 0), 1))

* loop filter
cf1    cpout 0 {c1f}
rf2    cpout vc2 {r2f}
cf2    vc2 0 {c2f}
rf3    cpout vtune {r3f}
cf3    vtune 0 {c3f}

* vco
nvco   vtune fi vco_fv
.model vco_fv katydid_vco_fv c0={c0} c1={c1} c2={c2} c3={c3} v0=0.9 kout=0.5
aosc   %v(fi) cki iosc
* 1 GHz per volt
.model iosc d_osc cntl_array=[0 1e-3 10] freq_array=[1 1e6 10e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12

* divider and MASH in Icarus
adiv   [cki] [fdiv] mmd_div

* edge probes
abref  [ref]  [refa]  dac_probe
abdiv  [fdiv] [fdiva] dac_probe
.model dac_probe dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=10p t_fall=10p

.ic v(cpout)={v1_0 > 0 ? v1_0 : vt0} v(vc2)={v2_0 > 0 ? v2_0 : vt0} v(vtune)={v3_0 > 0 ? v3_0 : vt0}
.options method=trap reltol=1e-4
.tran 1n {tstop} 0 0.5n
.csparam tstop = {tstop}
.csparam tref = {tref}
.csparam ref_t0 = {ref_t0}
.csparam ref_step = {ref_step}
.csparam t_sw = {t_sw}
.csparam from_state = {from_state}

.control
pre_osdi ../build/model/vco.osdi
set num_threads=1
esave none
save v(vtune) v(cpout) v(vc2) v(refa) v(fdiva)
run

if from_state = 1
* run from a state, no measures
else
if ref_step = 0
* last 10 REF edges
let jlast = floor((tstop - ref_t0 - 2e-9)/tref)
if jlast < 20
  echo model: tstop holds fewer than 20 REF cycles
  quit 1
end
let worst = 0
let dsum = 0
let k = 0
while k < 10
  let tw = ref_t0 + (jlast - 9 + k)*tref - tref/2
  let d = 1
  meas tran d trig v(refa) val=0.5 rise=1 td=$&tw targ v(fdiva) val=0.5 rise=1 td=$&tw > /dev/null
  if abs(d) > 0.5*tref
    echo model: no FDIV edge within half a REF period of the REF edge after $&tw s (not locked)
    quit 1
  end
  let dsum = dsum + d
  if abs(d) > worst
    let worst = abs(d)
  end
  let k = k + 1
end
let t_first = ref_t0 + (jlast - 9)*tref
let t_last  = ref_t0 + jlast*tref
* quiet instant, 1 ns before the last REF edge
let t_q = t_last - 1e-9
let vts = -1
let vc1q = -1
let vc2q = -1
let vc3q = -1
meas tran vts  avg v(vtune) from=$&t_first to=$&t_last > /dev/null
meas tran vc1q find v(cpout) at=$&t_q > /dev/null
meas tran vc2q find v(vc2)   at=$&t_q > /dev/null
meas tran vc3q find v(vtune) at=$&t_q > /dev/null
if vts < 0 | vc1q < 0 | vc2q < 0 | vc3q < 0
  echo model: a filter-state measure found nothing
  quit 1
end
let vtune_settled = vts
let v_c1 = vc1q
let v_c2 = vc2q
let v_c3 = vc3q
let pfd_error_model_ns = worst*1e9
let div_ref_mean_ns = dsum/10*1e9
print vtune_settled v_c1 v_c2 v_c3
print pfd_error_model_ns div_ref_mean_ns
else
let t_pre = t_sw - 1e-6
if t_pre < 0 | t_sw > tstop - 4.5e-6
  echo model: the step needs 1 us before it and 4.5 us after it inside tstop
  quit 1
end
* reference step run
let vpre = -1
meas tran vpre avg v(vtune) from=$&t_pre to=$&t_sw > /dev/null
if vpre < 0
  echo model: no VTUNE before the step
  quit 1
end
let dvt = v(vtune) - vpre
let dmin = 99
let dmax = 99
meas tran dmin min dvt from=$&t_sw to=$&tstop > /dev/null
meas tran dmax max dvt from=$&t_sw to=$&tstop > /dev/null
if dmin = 99 | dmax = 99
  echo model: no VTUNE after the step
  quit 1
end
let step_time_us = t_sw*1e6
let step_vtune_pre = vpre
let step_vtune_min_mv = dmin*1e3
let step_vtune_max_mv = dmax*1e3
print step_time_us step_vtune_pre step_vtune_min_mv step_vtune_max_mv
* step response at 0.5, 1, 2, 4 us
let ta = t_sw + 0.5e-6
let tb = ta + tref
let va = -1
meas tran va avg v(vtune) from=$&ta to=$&tb > /dev/null
let step_dvtune_0p5us_mv = (va - vpre)*1e3
let ta = t_sw + 1e-6
let tb = ta + tref
let vb = -1
meas tran vb avg v(vtune) from=$&ta to=$&tb > /dev/null
let step_dvtune_1us_mv = (vb - vpre)*1e3
let ta = t_sw + 2e-6
let tb = ta + tref
let vc = -1
meas tran vc avg v(vtune) from=$&ta to=$&tb > /dev/null
let step_dvtune_2us_mv = (vc - vpre)*1e3
let ta = t_sw + 4e-6
let tb = ta + tref
let vd = -1
meas tran vd avg v(vtune) from=$&ta to=$&tb > /dev/null
let step_dvtune_4us_mv = (vd - vpre)*1e3
if va < 0 | vb < 0 | vc < 0 | vd < 0
  echo model: a VTUNE measure after the step found nothing
  quit 1
end
print step_dvtune_0p5us_mv step_dvtune_1us_mv step_dvtune_2us_mv step_dvtune_4us_mv
end
end
echo katydid run complete
.endc
.end
