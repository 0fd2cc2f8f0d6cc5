* iq_mon co-simulation check, ideal monitor block
* usage: make iqmon-cosim-check

.param vdd = 1.8
.param e_deg = 5.2
.param qstuck = 0
.param tclk = {16 / 2.403e9}

* sources
Vref  ref  0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vclk  clkf 0 pulse(0 {vdd} 1n 50p 50p {tclk/2 - 50p} {tclk})
Vqen  qen  0 {vdd*(1 - qstuck)}

aadc  [ref clkf cmpa cmpb qen] [ref_d clkf_d cmpa_a cmpb_a qen_d] iq_adc
.model iq_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)

* CLK gated by EN
aclk  [clkf_d en] clk_d iq_and
ainv  clk_d clkb_d iq_inv
ainvn en en_n iq_inv
adfa  cmpa_a clkb_d zero zero cmpa_d cmpa_nd iq_dff
adfb  cmpb_a clkb_d zero zero cmpb_d cmpb_nd iq_dff
* CNT_I and CNT_Q
at1   one clk_d zero en_n ct1 ct1_n iq_tff
at2   one ct1 zero en_n cnti_d cnti_nd iq_tff
adq   cnti_d cntq_x iq_qdly
aqand [cntq_x qen_d] cntq_d iq_and
azero zero iq_zero
aone  one iq_one
.model iq_and  d_and(rise_delay=1p fall_delay=1p)
.model iq_inv  d_inverter(rise_delay=1p fall_delay=1p)
.model iq_dff  d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model iq_tff  d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model iq_qdly d_buffer(rise_delay=104p fall_delay=104p)
.model iq_zero d_pulldown
.model iq_one  d_pullup

* logic
amon  [ref_d clk_d cmpa_d cmpb_d cnti_d cntq_d]
+     [r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en sel ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0] iqmon
.model iqmon d_cosim(simulation="ivlng" sim_args=["build/cosim/iqmon_cosim.vvp"] delay=10p)

adac  [r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en sel ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0]
+     [ar7 ar6 ar5 ar4 ar3 ar2 ar1 ar0 avalid aflag adone aen asel aa5 aa4 aa3 aa2 aa1 aa0 ab5 ab4 ab3 ab2 ab1 ab0] iq_dac
.model iq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* ideal block
Bvta  vtapa 0 v = {vdd} * (148 + (32*v(aa5) + 16*v(aa4) + 8*v(aa3) + 4*v(aa2) + 2*v(aa1) + v(aa0)) / {vdd}) / 360
Bvtb  vtapb 0 v = {vdd} * (148 + (32*v(ab5) + 16*v(ab4) + 8*v(ab3) + 4*v(ab2) + 2*v(ab1) + v(ab0)) / {vdd}) / 360
Bava  avga  0 v = v(asel) > {0.5*vdd} ? {vdd*(0.5 - e_deg/180)} : {vdd*(0.5 + e_deg/180)}
Bavb  avgb  0 v = v(asel) > {0.5*vdd} ? {vdd*(0.5 - e_deg/180)} : {vdd*(0.5 + e_deg/180)}
Bcpa  cmpa  0 v = v(avga) > v(vtapa) ? {vdd} : 0
Bcpb  cmpb  0 v = v(avgb) > v(vtapb) ? {vdd} : 0

.control
set num_threads=1
tran 10p 300n 0 10p
* outputs at 280 ns
meas tran vr7 find v(ar7) at=280n
meas tran vr6 find v(ar6) at=280n
meas tran vr5 find v(ar5) at=280n
meas tran vr4 find v(ar4) at=280n
meas tran vr3 find v(ar3) at=280n
meas tran vr2 find v(ar2) at=280n
meas tran vr1 find v(ar1) at=280n
meas tran vr0 find v(ar0) at=280n
meas tran vvalid find v(avalid) at=280n
meas tran vflag find v(aflag) at=280n
meas tran vdone find v(adone) at=280n
meas tran ven find v(aen) at=280n
meas tran vqen find v(qen) at=1n
* start at -1
let t_en = -1
let t_done = -1
meas tran t_en when v(aen)=0.9 rise=1
meas tran t_done when v(adone)=0.9 rise=1
let bad = 0
let lv = vector(12)
let lv[0] = vr7
let lv[1] = vr6
let lv[2] = vr5
let lv[3] = vr4
let lv[4] = vr3
let lv[5] = vr2
let lv[6] = vr1
let lv[7] = vr0
let lv[8] = vvalid
let lv[9] = vflag
let lv[10] = vdone
let lv[11] = ven
let b = lv / 1.8
let i = 0
while i < 12
  if abs(b[i] - floor(b[i] + 0.5)) > 0.05
    let bad = bad + 1
  end
  let i = i + 1
end
let bi = floor(b + 0.5)
let rd = 64*bi[1] + 32*bi[2] + 16*bi[3] + 8*bi[4] + 4*bi[5] + 2*bi[6] + bi[7] - 128*bi[0]
let o_valid = bi[8]
let o_flag = bi[9]
let o_done = bi[10]
let o_en = bi[11]
let en_ns = t_en * 1e9
let done_ns = t_done * 1e9
let cyc = (t_done - t_en) / 10n
echo "reading $&rd valid $&o_valid flag $&o_flag done $&o_done en $&o_en (EN rose at $&en_ns ns, DONE at $&done_ns ns: $&cyc REF cycles)"
if t_en < 0
  let bad = bad + 1
end
if t_done < 0
  let bad = bad + 1
end
if abs(cyc - 16) > 0.05
  let bad = bad + 1
end
if o_done <> 1
  let bad = bad + 1
end
if o_en <> 0
  let bad = bad + 1
end
if vqen > 0.9
  if rd <> 42
    let bad = bad + 1
  end
  if o_valid <> 1
    let bad = bad + 1
  end
  if o_flag <> 1
    let bad = bad + 1
  end
else
  if rd <> 0
    let bad = bad + 1
  end
  if o_valid <> 0
    let bad = bad + 1
  end
  if o_flag <> 0
    let bad = bad + 1
  end
end
if bad > 0
  echo "iqmon cosim check failed"
  quit 1
end
echo "iqmon cosim check passed"
quit 0
.endc
.end
