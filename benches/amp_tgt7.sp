* tgt7 bench, band 15, AMP 63, VTUNE 7/9 VDD
* prints margin_mv, REF - ENVS over 30..34 ns
vdd vdd 0 {vdd}
vt vt 0 {7*vdd/9}
vhi h 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.7n 30p 30p 0.97n 2n)
vden den 0 {vdd}
xv p n vt h h h h h h h h h h vdd 0 lc_vco
xc p n 0 coil
cwp p 0 27f
cwn n 0 27f
xa p n h h h h h h h h h den clk hi vdd 0 amp_reader
ik n p pulse(0 2m 50p 20p 20p 100p 1)
.control
option method=trap
tran 4p 34.2n 0 3.9973p
let npt = length(time)
let tend = time[npt-1]
if tend lt 34e-9
  echo tgt7 bench: the run ended at $&tend s, before the 34 ns it measures over
  quit 1
end
let w = (time ge 30e-9) and (time le 34e-9)
let w1 = (time ge 30e-9) and (time lt 32e-9)
let w2 = (time ge 32e-9) and (time le 34e-9)
let vd = v(p)-v(n)
let vpp = vecmax(vd*w - 10*(1-w)) - vecmin(vd*w + 10*(1-w))
let dm = v(xa.ref)-v(xa.envs)
let m = mean(dm*w)/mean(w)
let m1 = mean(dm*w1)/mean(w1)
let m2 = mean(dm*w2)/mean(w2)
let hl = v(hi)[npt-1] gt 0.5*v(vdd)[npt-1]
let vpp_mv = vpp*1e3
let m1_mv = m1*1e3
let m2_mv = m2*1e3
echo "# band 15, AMP 63, VTUNE 7/9 VDD: swing $&vpp_mv mVpp; REF - ENVS $&m1_mv mV over 30..32 ns, $&m2_mv mV over 32..34 ns; AMP_HI $&hl at 34 ns"
if vpp lt 0.5
  echo tgt7 bench: the tank does not oscillate (swing $&vpp Vpp over 30..34 ns)
  quit 1
end
if abs(m1 - m2) gt 0.010
  echo tgt7 bench: REF - ENVS is not settled over 30..34 ns ($&m1 V, then $&m2 V)
  quit 1
end
let margin_mv = m*1e3
echo "margin_mv = $&margin_mv"
.endc
.end
