* iq_monitor open loop: the four averaged nodes for Q -5, -1, 0, +1, +5 degrees late, with EN, SEL and TAP
* from fixed sources (no logic). Synthetic I and Q at 2.403 GHz (channel 11 receive, the slowest CLK):
* ideal pulses (30 ps edges) through the lo_buf's own LO drivers (lo_buf_drv), each line loaded by the
* mixer's 150 fF and the LO line's 21 fF, into the block. EN rises at 2 ns.
* Prints for each skew S (m5 m1 p0 p1 p5): tS_k, the four averaged nodes in taps ((V / VDD) x 360 - 148,
* means over 30..40 ns; T0, T1 read 32 + 2e, T2, T3 32 - 2e), eS the reading in degrees
* ((T0 - T2 + T1 - T3) / 8), and over the five: gain (degrees read per degree, from +-5), settle_ns (the
* slowest of the four nodes at +5: EN to the last time it is 1 % of its step from its level, 100 mV to
* 1 mV), ripple_mv (comparator A's input, peak to peak over 30..40 ns at +5), clk_ns (CLK's period),
* clk_first_lo (EN to CLK's first rise, in LO periods); the DAC: vta_31, vta_32 in taps (TAPA 31 -> 32 at
* 20 ns), dac_step (taps), dac_settle_ns (to 0.1 tap); mid_v (the precharge at EN = 0, V).
.param f = 2.403e9
.param per = {1/f}
.param tr = 30p
vdd vdd 0 {vdd}
vsip sip 0 pulse(0 {vdd} {0.25*per} {tr} {tr} {per/2-tr} {per})
vsin sin 0 pulse(0 {vdd} {0.75*per} {tr} {tr} {per/2-tr} {per})
vsqp sqp 0 pulse(0 {vdd} {0.5*per} {tr} {tr} {per/2-tr} {per})
vsqn sqn 0 pulse(0 {vdd} {1.0*per} {tr} {tr} {per/2-tr} {per})
xdip sip lo_ip vdd 0 lo_buf_drv
xdin sin lo_in vdd 0 lo_buf_drv
xdqp sqp lo_qp vdd 0 lo_buf_drv
xdqn sqn lo_qn vdd 0 lo_buf_drv
cmip lo_ip 0 171f
cmin lo_in 0 171f
cmqp lo_qp 0 171f
cmqn lo_qn 0 171f
ven en 0 pulse(0 {vdd} 2n 50p 50p 1 2)
vsel sel 0 0
* TAPA 31 (011111) to 32 (100000) at 20 ns; TAPB 32
va5 ta5 0 pulse(0 {vdd} 20n 50p 50p 1 2)
va4 ta4 0 pulse({vdd} 0 20n 50p 50p 1 2)
va3 ta3 0 pulse({vdd} 0 20n 50p 50p 1 2)
va2 ta2 0 pulse({vdd} 0 20n 50p 50p 1 2)
va1 ta1 0 pulse({vdd} 0 20n 50p 50p 1 2)
va0 ta0 0 pulse({vdd} 0 20n 50p 50p 1 2)
vb5 tb5 0 {vdd}
vb4 tb4 0 0
vb3 tb3 0 0
vb2 tb2 0 0
vb1 tb1 0 0
vb0 tb0 0 0
xmon lo_ip lo_in lo_qp lo_qn en sel ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 clk cmpa cmpb cnt_i cnt_q
+ vdd 0 iq_monitor
* the outputs' wires to the logic (as in spice/pll_top.spice)
cwclk clk 0 16f
cwcmpa cmpa 0 16f
cwcmpb cmpb 0 16f
cwci cnt_i 0 16f
cwcq cnt_q 0 16f
.options method=trap klu
.control
op
let mid_v = v(xmon.mid)
echo "mid_v = $&mid_v"
let vd = v(vdd)
let per = 1 / 2.403e9
let sk = vector(5)
let sk[0] = -5
let sk[1] = -1
let sk[2] = 0
let sk[3] = 1
let sk[4] = 5
let rd = vector(5)
let i = 0
while i < 5
  * Q's two lines delayed by the skew
  let s = sk[i]
  let tq = (0.5 + s / 360) * per
  let tqn = (1.0 + s / 360) * per
  let pw = per / 2 - 30p
  alter @vsqp[pulse] = [ 0 $&vd $&tq 30p 30p $&pw $&per ]
  alter @vsqn[pulse] = [ 0 $&vd $&tqn 30p 30p $&pw $&per ]
  save v(xmon.av0) v(xmon.av1) v(xmon.av2) v(xmon.av3) v(xmon.ina) v(xmon.vta) v(clk) v(cmpa) v(en)
  tran 10p 40n 0 10p
  meas tran a0 avg v(xmon.av0) from=30n to=40n
  meas tran a1 avg v(xmon.av1) from=30n to=40n
  meas tran a2 avg v(xmon.av2) from=30n to=40n
  meas tran a3 avg v(xmon.av3) from=30n to=40n
  let t0 = a0 / vd * 360 - 148
  let t1 = a1 / vd * 360 - 148
  let t2 = a2 / vd * 360 - 148
  let t3 = a3 / vd * 360 - 148
  let eread = (t0 - t2 + t1 - t3) / 8
  let rd[i] = eread
  if i = 0
    set nm = m5
  end
  if i = 1
    set nm = m1
  end
  if i = 2
    set nm = p0
  end
  if i = 3
    set nm = p1
  end
  if i = 4
    set nm = p5
  end
  echo "$nm t0 = $&t0"
  echo "$nm t1 = $&t1"
  echo "$nm t2 = $&t2"
  echo "$nm t3 = $&t3"
  echo "$nm deg = $&eread"
  if i = 4
    * settling: the last time each node is 1 % of its step away from its level
    let st = 0
    let k = 0
    while k < 4
      if k = 0
        let w = v(xmon.av0)
        let fin = a0
      end
      if k = 1
        let w = v(xmon.av1)
        let fin = a1
      end
      if k = 2
        let w = v(xmon.av2)
        let fin = a2
      end
      if k = 3
        let w = v(xmon.av3)
        let fin = a3
      end
      let v0 = w[0]
      let band = abs(fin - v0) / 100
      let tt = time
      let n = length(tt) - 1
      let tl = 0
      while n > 0
        if tt[n] < 30n
          if abs(w[n] - fin) > band
            let tl = tt[n]
            let n = 0
          end
        end
        let n = n - 1
      end
      let ts = tl - 2n
      echo "node $&k settles at $&ts s"
      if ts > st
        let st = ts
      end
      let k = k + 1
    end
    let settle_ns = st * 1e9
    echo "settle_ns = $&settle_ns"
    meas tran rpp pp v(xmon.ina) from=30n to=40n
    let ripple_mv = rpp * 1000
    echo "ripple_mv = $&ripple_mv"
    meas tran c1 when v(clk)='vd/2' rise=1
    meas tran c2 when v(clk)='vd/2' rise=3
    let clk_ns = (c2 - c1) / 2 * 1e9
    let clk_first_lo = (c1 - 2n) * 2.403e9
    echo "clk_ns = $&clk_ns"
    echo "clk_first_lo = $&clk_first_lo"
    meas tran v31 find v(xmon.vta) at=19.9n
    meas tran v32 avg v(xmon.vta) from=24n to=26n
    let vta_31 = v31 / vd * 360 - 148
    let vta_32 = v32 / vd * 360 - 148
    let dac_step = vta_32 - vta_31
    echo "vta_31 = $&vta_31"
    echo "vta_32 = $&vta_32"
    echo "dac_step = $&dac_step"
    let w = v(xmon.vta)
    let tt = time
    let n = length(tt) - 1
    let tl = 0
    while n > 0
      if tt[n] < 24n
        if abs(w[n] - v32) > vd / 3600
          let tl = tt[n]
          let n = 0
        end
      end
      let n = n - 1
    end
    let dac_settle_ns = (tl - 20n) * 1e9
    echo "dac_settle_ns = $&dac_settle_ns"
  end
  let i = i + 1
end
let gain = (rd[4] - rd[0]) / 10
echo "gain = $&gain"
echo "katydid run complete"
.endc
.end
