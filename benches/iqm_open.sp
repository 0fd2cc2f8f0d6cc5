* iq_monitor open loop, five skews at 2.403 GHz, no logic; doc/notes/monitor.md
* EN at 2 ns, means over 24..32 ns
.param f = 2.403e9
.param per = {1/f}
.param tr = 30p
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 2n 50p 50p 1 2)
* SEL 0 -> 1 at 32 ns
vsel sel 0 pulse(0 {vdd} 32n 50p 50p 1 2)
* TAPA 31 -> 63 at 20 ns, TAPB 32
va5 ta5 0 pulse(0 {vdd} 20n 50p 50p 1 2)
va4 ta4 0 {vdd}
va3 ta3 0 {vdd}
va2 ta2 0 {vdd}
va1 ta1 0 {vdd}
va0 ta0 0 {vdd}
vb5 tb5 0 {vdd}
vb4 tb4 0 0
vb3 tb3 0 0
vb2 tb2 0 0
vb1 tb1 0 0
vb0 tb0 0 0
* line sources, Q skew per copy
vsip sip 0 pulse(0 {vdd} {0.25*per} {tr} {tr} {per/2-tr} {per})
vsin sin 0 pulse(0 {vdd} {0.75*per} {tr} {tr} {per/2-tr} {per})
vsqp_m5 sqp_m5 0 pulse(0 {vdd} {(0.5+(-5)/360)*per} {tr} {tr} {per/2-tr} {per})
vsqn_m5 sqn_m5 0 pulse(0 {vdd} {(1.0+(-5)/360)*per} {tr} {tr} {per/2-tr} {per})
vsqp_m1 sqp_m1 0 pulse(0 {vdd} {(0.5+(-1)/360)*per} {tr} {tr} {per/2-tr} {per})
vsqn_m1 sqn_m1 0 pulse(0 {vdd} {(1.0+(-1)/360)*per} {tr} {tr} {per/2-tr} {per})
vsqp_p0 sqp_p0 0 pulse(0 {vdd} {(0.5+(0)/360)*per} {tr} {tr} {per/2-tr} {per})
vsqn_p0 sqn_p0 0 pulse(0 {vdd} {(1.0+(0)/360)*per} {tr} {tr} {per/2-tr} {per})
vsqp_p1 sqp_p1 0 pulse(0 {vdd} {(0.5+(1)/360)*per} {tr} {tr} {per/2-tr} {per})
vsqn_p1 sqn_p1 0 pulse(0 {vdd} {(1.0+(1)/360)*per} {tr} {tr} {per/2-tr} {per})
vsqp_p5 sqp_p5 0 pulse(0 {vdd} {(0.5+(5)/360)*per} {tr} {tr} {per/2-tr} {per})
vsqn_p5 sqn_p5 0 pulse(0 {vdd} {(1.0+(5)/360)*per} {tr} {tr} {per/2-tr} {per})
* copy m5: Q -5 degrees
xdip_m5 sip lo_ip_m5 vdd 0 lo_buf_drv
xdin_m5 sin lo_in_m5 vdd 0 lo_buf_drv
xdqp_m5 sqp_m5 lo_qp_m5 vdd 0 lo_buf_drv
xdqn_m5 sqn_m5 lo_qn_m5 vdd 0 lo_buf_drv
cmip_m5 lo_ip_m5 0 171f
cmin_m5 lo_in_m5 0 171f
cmqp_m5 lo_qp_m5 0 171f
cmqn_m5 lo_qn_m5 0 171f
xm5 lo_ip_m5 lo_in_m5 lo_qp_m5 lo_qn_m5 en sel ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ clk_m5 cmpa_m5 cmpb_m5 cnti_m5 cntq_m5 vdd 0 iq_monitor
cwclk_m5 clk_m5 0 16f
cwcmpa_m5 cmpa_m5 0 16f
cwcmpb_m5 cmpb_m5 0 16f
cwcnti_m5 cnti_m5 0 16f
cwcntq_m5 cntq_m5 0 16f
* copy m1: Q -1 degrees
xdip_m1 sip lo_ip_m1 vdd 0 lo_buf_drv
xdin_m1 sin lo_in_m1 vdd 0 lo_buf_drv
xdqp_m1 sqp_m1 lo_qp_m1 vdd 0 lo_buf_drv
xdqn_m1 sqn_m1 lo_qn_m1 vdd 0 lo_buf_drv
cmip_m1 lo_ip_m1 0 171f
cmin_m1 lo_in_m1 0 171f
cmqp_m1 lo_qp_m1 0 171f
cmqn_m1 lo_qn_m1 0 171f
xm1 lo_ip_m1 lo_in_m1 lo_qp_m1 lo_qn_m1 en sel ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ clk_m1 cmpa_m1 cmpb_m1 cnti_m1 cntq_m1 vdd 0 iq_monitor
cwclk_m1 clk_m1 0 16f
cwcmpa_m1 cmpa_m1 0 16f
cwcmpb_m1 cmpb_m1 0 16f
cwcnti_m1 cnti_m1 0 16f
cwcntq_m1 cntq_m1 0 16f
* copy p0: Q +0 degrees
xdip_p0 sip lo_ip_p0 vdd 0 lo_buf_drv
xdin_p0 sin lo_in_p0 vdd 0 lo_buf_drv
xdqp_p0 sqp_p0 lo_qp_p0 vdd 0 lo_buf_drv
xdqn_p0 sqn_p0 lo_qn_p0 vdd 0 lo_buf_drv
cmip_p0 lo_ip_p0 0 171f
cmin_p0 lo_in_p0 0 171f
cmqp_p0 lo_qp_p0 0 171f
cmqn_p0 lo_qn_p0 0 171f
xp0 lo_ip_p0 lo_in_p0 lo_qp_p0 lo_qn_p0 en sel ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ clk_p0 cmpa_p0 cmpb_p0 cnti_p0 cntq_p0 vdd 0 iq_monitor
cwclk_p0 clk_p0 0 16f
cwcmpa_p0 cmpa_p0 0 16f
cwcmpb_p0 cmpb_p0 0 16f
cwcnti_p0 cnti_p0 0 16f
cwcntq_p0 cntq_p0 0 16f
* copy p1: Q +1 degrees
xdip_p1 sip lo_ip_p1 vdd 0 lo_buf_drv
xdin_p1 sin lo_in_p1 vdd 0 lo_buf_drv
xdqp_p1 sqp_p1 lo_qp_p1 vdd 0 lo_buf_drv
xdqn_p1 sqn_p1 lo_qn_p1 vdd 0 lo_buf_drv
cmip_p1 lo_ip_p1 0 171f
cmin_p1 lo_in_p1 0 171f
cmqp_p1 lo_qp_p1 0 171f
cmqn_p1 lo_qn_p1 0 171f
xp1 lo_ip_p1 lo_in_p1 lo_qp_p1 lo_qn_p1 en sel ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ clk_p1 cmpa_p1 cmpb_p1 cnti_p1 cntq_p1 vdd 0 iq_monitor
cwclk_p1 clk_p1 0 16f
cwcmpa_p1 cmpa_p1 0 16f
cwcmpb_p1 cmpb_p1 0 16f
cwcnti_p1 cnti_p1 0 16f
cwcntq_p1 cntq_p1 0 16f
* copy p5: Q +5 degrees
xdip_p5 sip lo_ip_p5 vdd 0 lo_buf_drv
xdin_p5 sin lo_in_p5 vdd 0 lo_buf_drv
xdqp_p5 sqp_p5 lo_qp_p5 vdd 0 lo_buf_drv
xdqn_p5 sqn_p5 lo_qn_p5 vdd 0 lo_buf_drv
cmip_p5 lo_ip_p5 0 171f
cmin_p5 lo_in_p5 0 171f
cmqp_p5 lo_qp_p5 0 171f
cmqn_p5 lo_qn_p5 0 171f
xp5 lo_ip_p5 lo_in_p5 lo_qp_p5 lo_qn_p5 en sel ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ clk_p5 cmpa_p5 cmpb_p5 cnti_p5 cntq_p5 vdd 0 iq_monitor
cwclk_p5 clk_p5 0 16f
cwcmpa_p5 cmpa_p5 0 16f
cwcmpb_p5 cmpb_p5 0 16f
cwcnti_p5 cnti_p5 0 16f
cwcntq_p5 cntq_p5 0 16f
.options method=trap klu
.control
save v(vdd) v(xp5.ina) v(xp5.vta) v(sel) v(clk_p5) v(clk_p5) v(cmpa_p5) v(xm5.av0) v(xm5.av1) v(xm5.av2) v(xm5.av3) v(xm1.av0) v(xm1.av1) v(xm1.av2) v(xm1.av3) v(xp0.av0) v(xp0.av1) v(xp0.av2) v(xp0.av3) v(xp1.av0) v(xp1.av1) v(xp1.av2) v(xp1.av3) v(xp5.av0) v(xp5.av1) v(xp5.av2) v(xp5.av3)
tran 10p 38n 0 10p
let vd = v(vdd)[0]
meas tran am5_0 avg v(xm5.av0) from=24n to=32n
meas tran am5_1 avg v(xm5.av1) from=24n to=32n
meas tran am5_2 avg v(xm5.av2) from=24n to=32n
meas tran am5_3 avg v(xm5.av3) from=24n to=32n
let m5_t0 = am5_0 / vd * 360 - 148
echo "m5_t0 = $&m5_t0"
let m5_t1 = am5_1 / vd * 360 - 148
echo "m5_t1 = $&m5_t1"
let m5_t2 = am5_2 / vd * 360 - 148
echo "m5_t2 = $&m5_t2"
let m5_t3 = am5_3 / vd * 360 - 148
echo "m5_t3 = $&m5_t3"
let m5_deg = (m5_t0 - m5_t2 + m5_t1 - m5_t3) / 8
echo "m5_deg = $&m5_deg"
meas tran am1_0 avg v(xm1.av0) from=24n to=32n
meas tran am1_1 avg v(xm1.av1) from=24n to=32n
meas tran am1_2 avg v(xm1.av2) from=24n to=32n
meas tran am1_3 avg v(xm1.av3) from=24n to=32n
let m1_t0 = am1_0 / vd * 360 - 148
echo "m1_t0 = $&m1_t0"
let m1_t1 = am1_1 / vd * 360 - 148
echo "m1_t1 = $&m1_t1"
let m1_t2 = am1_2 / vd * 360 - 148
echo "m1_t2 = $&m1_t2"
let m1_t3 = am1_3 / vd * 360 - 148
echo "m1_t3 = $&m1_t3"
let m1_deg = (m1_t0 - m1_t2 + m1_t1 - m1_t3) / 8
echo "m1_deg = $&m1_deg"
meas tran ap0_0 avg v(xp0.av0) from=24n to=32n
meas tran ap0_1 avg v(xp0.av1) from=24n to=32n
meas tran ap0_2 avg v(xp0.av2) from=24n to=32n
meas tran ap0_3 avg v(xp0.av3) from=24n to=32n
let p0_t0 = ap0_0 / vd * 360 - 148
echo "p0_t0 = $&p0_t0"
let p0_t1 = ap0_1 / vd * 360 - 148
echo "p0_t1 = $&p0_t1"
let p0_t2 = ap0_2 / vd * 360 - 148
echo "p0_t2 = $&p0_t2"
let p0_t3 = ap0_3 / vd * 360 - 148
echo "p0_t3 = $&p0_t3"
let p0_deg = (p0_t0 - p0_t2 + p0_t1 - p0_t3) / 8
echo "p0_deg = $&p0_deg"
meas tran ap1_0 avg v(xp1.av0) from=24n to=32n
meas tran ap1_1 avg v(xp1.av1) from=24n to=32n
meas tran ap1_2 avg v(xp1.av2) from=24n to=32n
meas tran ap1_3 avg v(xp1.av3) from=24n to=32n
let p1_t0 = ap1_0 / vd * 360 - 148
echo "p1_t0 = $&p1_t0"
let p1_t1 = ap1_1 / vd * 360 - 148
echo "p1_t1 = $&p1_t1"
let p1_t2 = ap1_2 / vd * 360 - 148
echo "p1_t2 = $&p1_t2"
let p1_t3 = ap1_3 / vd * 360 - 148
echo "p1_t3 = $&p1_t3"
let p1_deg = (p1_t0 - p1_t2 + p1_t1 - p1_t3) / 8
echo "p1_deg = $&p1_deg"
meas tran ap5_0 avg v(xp5.av0) from=24n to=32n
meas tran ap5_1 avg v(xp5.av1) from=24n to=32n
meas tran ap5_2 avg v(xp5.av2) from=24n to=32n
meas tran ap5_3 avg v(xp5.av3) from=24n to=32n
let p5_t0 = ap5_0 / vd * 360 - 148
echo "p5_t0 = $&p5_t0"
let p5_t1 = ap5_1 / vd * 360 - 148
echo "p5_t1 = $&p5_t1"
let p5_t2 = ap5_2 / vd * 360 - 148
echo "p5_t2 = $&p5_t2"
let p5_t3 = ap5_3 / vd * 360 - 148
echo "p5_t3 = $&p5_t3"
let p5_deg = (p5_t0 - p5_t2 + p5_t1 - p5_t3) / 8
echo "p5_deg = $&p5_deg"
let gain = (p5_deg - m5_deg) / 10
echo "gain = $&gain"
* p5 settling, 1 % of step
let tt = time
let setmax = 0
let setcmp = 0
let k = 0
while k < 4
  if k = 0
    let w = v(xp5.av0)
    let fin = ap5_0
  end
  if k = 1
    let w = v(xp5.av1)
    let fin = ap5_1
  end
  if k = 2
    let w = v(xp5.av2)
    let fin = ap5_2
  end
  if k = 3
    let w = v(xp5.av3)
    let fin = ap5_3
  end
  meas tran wpp pp w from=24n to=32n
  let band = abs(fin - w[0]) / 100 + wpp / 2
  let n = length(tt) - 1
  let tl = 0
  while n > 0
    if tt[n] < 32n
      if abs(w[n] - fin) > band
        let tl = tt[n]
        let n = 0
      end
    end
    let n = n - 1
  end
  let sns = (tl - 2n) * 1e9
  echo "set_$&k = $&sns"
  if k > 1
    if sns > setmax
      let setmax = sns
    end
  end
  if k < 2
    if sns > setcmp
      let setcmp = sns
    end
  end
  let k = k + 1
end
echo "settle_ns = $&setmax"
echo "settle_cmp_ns = $&setcmp"
meas tran rpp pp v(xp5.av2) from=24n to=32n
let ripple_mv = rpp * 1000
echo "ripple_mv = $&ripple_mv"
meas tran cpp pp v(xp5.ina) from=24n to=32n
let cmp_in_pp_mv = cpp * 1000
echo "cmp_in_pp_mv = $&cmp_in_pp_mv"
meas tran c1 when v(clk_p5)=0.9 rise=1
meas tran c3 when v(clk_p5)=0.9 rise=3
let clk_ns = (c3 - c1) / 2 * 1e9
let clk_first_lo = (c1 - 2n) * 2.403e9
echo "clk_ns = $&clk_ns"
echo "clk_first_lo = $&clk_first_lo"
* decision after CLK rise
meas tran c2 when v(clk_p5)=0.9 rise=2
meas tran kd when v(clk_p5)=0.9 fall=1 td=c2
let ckd_ns = (kd - c2) * 1e9
echo "ckd_ns = $&ckd_ns"
* tap and sel steps to a quarter tap
meas tran kt when v(clk_p5)=0.9 fall=1 td=20n
meas tran kt2 when v(clk_p5)=0.9 fall=2 td=20n
meas tran ks when v(clk_p5)=0.9 fall=1 td=32n
meas tran v31 find v(xp5.vta) at=19.9n
let t63 = kt2 - 50p
meas tran v63 find v(xp5.vta) at=t63
let vta_31 = v31 / vd * 360 - 148
let vta_63 = v63 / vd * 360 - 148
let dac_step = vta_63 - vta_31
echo "vta_31 = $&vta_31"
echo "vta_63 = $&vta_63"
echo "dac_step = $&dac_step"
let w = v(xp5.vta)
let n = length(tt) - 1
let tl = 20n
while n > 0
  if tt[n] < kt - 20p
    if abs(w[n] - v63) > vd / 1440
      let tl = tt[n]
      let n = 0
    end
  end
  let n = n - 1
end
let tap_q_ns = (tl - 20n) * 1e9
let tap_avail_ns = (kt - 20n) * 1e9
echo "tap_q_ns = $&tap_q_ns"
echo "tap_avail_ns = $&tap_avail_ns"
meas tran cf when v(cmpa_p5)=0.9 fall=1 td=20n
let cmpa_ns = (cf - kt + kd - c2) * 1e9
echo "cmpa_ns = $&cmpa_ns"
let w = v(xp5.ina) - v(xp5.av2)
let n = length(tt) - 1
let tl = 32n
while n > 0
  if tt[n] > 32n
    if tt[n] < ks - 20p
      if abs(w[n]) > vd / 1440
        let tl = tt[n]
        let n = 0
      end
    end
  end
  let n = n - 1
end
let sel_q_ns = (tl - 32n) * 1e9
let sel_avail_ns = (ks - 32n) * 1e9
echo "sel_q_ns = $&sel_q_ns"
echo "sel_avail_ns = $&sel_avail_ns"
echo "katydid run complete"
.endc
.end
