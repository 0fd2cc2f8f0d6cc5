* iq_mon co-simulation check: the logic (tb/iqmon_cosim.sv around rtl/iq_mon.sv) in Icarus through d_cosim,
* around an ideal monitor block made of sources: REF 100 MHz, AVG = VDD (0.5 + e/180) for XOR (SEL 0, 1) and
* VDD (0.5 - e/180) for XNOR (SEL 2, 3) with Q e = 5.2 degrees late, V(TAP) = VDD (148 + TAP)/360 from the
* logic's TAP bits, CMP = AVG > V(TAP) taken on REF's falling edge and held (a d_dff on inverted REF), CNT_I
* and CNT_Q square waves at LO/64 for channel 11 receive (2.403 GHz / 64).
* Run from the repository root after
*   make build/cosim/iqmon_cosim.vvp
* (make iqmon-cosim-check runs it, and a copy with .param qstuck = 1 for CNT_Q stuck low).
* Expected: e = 5.2 degrees puts the XOR readings at 42 (32 + 10.4) and the XNOR readings at 21 (32 - 10.4),
* so READING = 42; VALID 1, FLAG 1, DONE 1, EN 0 at the end. With CNT_Q stuck: VALID 0, FLAG 0, DONE 1.
* Quits 1 if an output is not a clean level or differs from that, or if a measure finds nothing.

.param vdd = 1.8
.param e_deg = 5.2
.param qstuck = 0
.param tcnt = {64 / 2.403e9}

* REF: first rising edge at 2 ns
Vref  ref 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
* CNT_I at LO/64 from 7 ns; CNT_Q a quarter LO period later (LO/64 keeps the LO's delay), or stuck low
Vci   cnt_i 0 pulse(0 {vdd} 7n 50p 50p {tcnt/2 - 50p} {tcnt})
Vcq   cnt_q 0 pulse(0 {vdd*(1 - qstuck)} {7n + 0.25/2.403e9} 50p 50p {tcnt/2 - 50p} {tcnt})

* analog -> digital at mid-supply, 1 ps delay (the XSPICE default is 1 ns)
aadc  [ref cmpa cnt_i cnt_q] [ref_d cmpa_d cnti_d cntq_d] iq_adc
.model iq_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)

* the comparator's decision on REF's falling edge, held until the next
ainv  ref_d refb_d iq_inv
.model iq_inv d_inverter(rise_delay=1p fall_delay=1p)
adff  cmpa_d refb_d zero zero cmp_d cmpb_d iq_dff
.model iq_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
azero zero iq_zero
.model iq_zero d_pulldown

* the logic: [ref cmp cnt_i cnt_q] in; [READING[7:0] VALID FLAG DONE EN TAP[5:0] SEL[1:0]] out
amon  [ref_d cmp_d cnti_d cntq_d]
+     [r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en tap5 tap4 tap3 tap2 tap1 tap0 sel1 sel0] iqmon
.model iqmon d_cosim(simulation="ivlng" sim_args=["build/cosim/iqmon_cosim.vvp"] delay=10p)

* digital -> analog: 0 / vdd with 50 ps edges
adac  [r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en tap5 tap4 tap3 tap2 tap1 tap0 sel1 sel0]
+     [ar7 ar6 ar5 ar4 ar3 ar2 ar1 ar0 avalid aflag adone aen at5 at4 at3 at2 at1 at0 as1 as0] iq_dac
.model iq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* the ideal block: ladder tap, averager output by SEL, comparator
Bvtap vtap 0 v = {vdd} * (148 + (32*v(at5) + 16*v(at4) + 8*v(at3) + 4*v(at2) + 2*v(at1) + v(at0)) / {vdd}) / 360
Bavg  avg  0 v = v(as1) > {0.5*vdd} ? {vdd*(0.5 - e_deg/180)} : {vdd*(0.5 + e_deg/180)}
Bcmp  cmpa 0 v = v(avg) > v(vtap) ? {vdd} : 0

.control
set num_threads=1
tran 10p 700n 0 10p
* the outputs at 650 ns, read as levels (1.8 here is the vdd of the .param line above)
meas tran vr7 find v(ar7) at=650n
meas tran vr6 find v(ar6) at=650n
meas tran vr5 find v(ar5) at=650n
meas tran vr4 find v(ar4) at=650n
meas tran vr3 find v(ar3) at=650n
meas tran vr2 find v(ar2) at=650n
meas tran vr1 find v(ar1) at=650n
meas tran vr0 find v(ar0) at=650n
meas tran vvalid find v(avalid) at=650n
meas tran vflag find v(aflag) at=650n
meas tran vdone find v(adone) at=650n
meas tran ven find v(aen) at=650n
* EN's rise and DONE's rise (a failed meas keeps the old value: start them at -1)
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
echo "reading $&rd valid $&o_valid flag $&o_flag done $&o_done en $&o_en (EN rose at $&en_ns ns, DONE at $&done_ns ns)"
if t_en < 0
  let bad = bad + 1
end
if t_done < 0
  let bad = bad + 1
end
if o_done <> 1
  let bad = bad + 1
end
if o_en <> 0
  let bad = bad + 1
end
* which case this is: CNT_Q's peak (the .param qstuck is not seen here)
let qmax = -1
meas tran qmax max v(cnt_q)
if qmax < 0
  let bad = bad + 1
end
if qmax > 0.9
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
