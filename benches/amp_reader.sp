* amp bench, TGT 3 threshold and TGT 7 out of reach
* prints vpp_th, amp_hi_ok, vpp_63_b15, amp_hi_tgt7, tgt7_margin_mv, i_on_ua, i_off_ua
vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
voff voff 0 {vdd}
vt vt 0 {vdd/2}
vhi h 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.7n 30p 30p 0.97n 2n)
vden den 0 {vdd}
* AMP 8
xv0 p0 n0 vt 0 h h h 0 0 h 0 0 0 vdd 0 lc_vco
xc0 p0 n0 0 coil
cwp0 p0 0 27f
cwn0 n0 0 27f
xa0 p0 n0 0 0 h 0 0 0 0 h h den clk hi0 vdet 0 amp_reader
ik0 n0 p0 pulse(0 2m 50p 20p 20p 100p 1)
* AMP 11
xv1 p1 n1 vt 0 h h h 0 0 h 0 h h vdd 0 lc_vco
xc1 p1 n1 0 coil
cwp1 p1 0 27f
cwn1 n1 0 27f
xa1 p1 n1 0 0 h 0 h h 0 h h den clk hi1 vdd 0 amp_reader
ik1 n1 p1 pulse(0 2m 50p 20p 20p 100p 1)
* AMP 15
xv2 p2 n2 vt 0 h h h 0 0 h h h h vdd 0 lc_vco
xc2 p2 n2 0 coil
cwp2 p2 0 27f
cwn2 n2 0 27f
xa2 p2 n2 0 0 h h h h 0 h h den clk hi2 vdd 0 amp_reader
ik2 n2 p2 pulse(0 2m 50p 20p 20p 100p 1)
* AMP 20
xv3 p3 n3 vt 0 h h h 0 h 0 h 0 0 vdd 0 lc_vco
xc3 p3 n3 0 coil
cwp3 p3 0 27f
cwn3 n3 0 27f
xa3 p3 n3 0 h 0 h 0 0 0 h h den clk hi3 vdd 0 amp_reader
ik3 n3 p3 pulse(0 2m 50p 20p 20p 100p 1)
* AMP 27
xv4 p4 n4 vt 0 h h h 0 h h 0 h h vdd 0 lc_vco
xc4 p4 n4 0 coil
cwp4 p4 0 27f
cwn4 n4 0 27f
xa4 p4 n4 0 h h 0 h h 0 h h den clk hi4 vdd 0 amp_reader
ik4 n4 p4 pulse(0 2m 50p 20p 20p 100p 1)
* AMP 36
xv5 p5 n5 vt 0 h h h h 0 0 h 0 0 vdd 0 lc_vco
xc5 p5 n5 0 coil
cwp5 p5 0 27f
cwn5 n5 0 27f
xa5 p5 n5 h 0 0 h 0 0 0 h h den clk hi5 vdd 0 amp_reader
ik5 n5 p5 pulse(0 2m 50p 20p 20p 100p 1)
* AMP 48
xv6 p6 n6 vt 0 h h h h h 0 0 0 0 vdd 0 lc_vco
xc6 p6 n6 0 coil
cwp6 p6 0 27f
cwn6 n6 0 27f
xa6 p6 n6 h h 0 0 0 0 0 h h den clk hi6 vdd 0 amp_reader
ik6 n6 p6 pulse(0 2m 50p 20p 20p 100p 1)
* AMP 63
xv7 p7 n7 vt 0 h h h h h h h h h vdd 0 lc_vco
xc7 p7 n7 0 coil
cwp7 p7 0 27f
cwn7 n7 0 27f
xa7 p7 n7 h h h h h h 0 h h den clk hi7 vdd 0 amp_reader
ik7 n7 p7 pulse(0 2m 50p 20p 20p 100p 1)
* band 15, AMP 63, TGT 7
xv15 p15 n15 vt h h h h h h h h h h vdd 0 lc_vco
xc15 p15 n15 0 coil
cwp15 p15 0 27f
cwn15 n15 0 27f
xa15 p15 n15 h h h h h h h h h den clk hi15 vdd 0 amp_reader
ik15 n15 p15 pulse(0 2m 50p 20p 20p 100p 1)
* detector off on the first tank
xoff p0 n0 0 0 0 h h 0 0 h h 0 clk hioff voff 0 amp_reader
.control
option method=trap
tran 4p 34.2n 0 3.9973p
* windowed reductions, no meas
let w = (time ge 30e-9) and (time le 34e-9)
let nw = mean(w)
let wl = time ge 33.8e-9
let vd0 = v(p0)-v(n0)
let vp0 = vecmax(vd0*w - 10*(1-w)) - vecmin(vd0*w + 10*(1-w))
let d0 = mean((v(xa0.envs)-v(xa0.ref))*w)/nw
* {vdd} is the vdd node here
let hi0v = vecmax(v(hi0)*wl) gt 0.5*{vdd}
let hi0v = hi0v[length(hi0v)-1]
let vd1 = v(p1)-v(n1)
let vp1 = vecmax(vd1*w - 10*(1-w)) - vecmin(vd1*w + 10*(1-w))
let d1 = mean((v(xa1.envs)-v(xa1.ref))*w)/nw
let hi1v = vecmax(v(hi1)*wl) gt 0.5*{vdd}
let hi1v = hi1v[length(hi1v)-1]
let vd2 = v(p2)-v(n2)
let vp2 = vecmax(vd2*w - 10*(1-w)) - vecmin(vd2*w + 10*(1-w))
let d2 = mean((v(xa2.envs)-v(xa2.ref))*w)/nw
let hi2v = vecmax(v(hi2)*wl) gt 0.5*{vdd}
let hi2v = hi2v[length(hi2v)-1]
let vd3 = v(p3)-v(n3)
let vp3 = vecmax(vd3*w - 10*(1-w)) - vecmin(vd3*w + 10*(1-w))
let d3 = mean((v(xa3.envs)-v(xa3.ref))*w)/nw
let hi3v = vecmax(v(hi3)*wl) gt 0.5*{vdd}
let hi3v = hi3v[length(hi3v)-1]
let vd4 = v(p4)-v(n4)
let vp4 = vecmax(vd4*w - 10*(1-w)) - vecmin(vd4*w + 10*(1-w))
let d4 = mean((v(xa4.envs)-v(xa4.ref))*w)/nw
let hi4v = vecmax(v(hi4)*wl) gt 0.5*{vdd}
let hi4v = hi4v[length(hi4v)-1]
let vd5 = v(p5)-v(n5)
let vp5 = vecmax(vd5*w - 10*(1-w)) - vecmin(vd5*w + 10*(1-w))
let d5 = mean((v(xa5.envs)-v(xa5.ref))*w)/nw
let hi5v = vecmax(v(hi5)*wl) gt 0.5*{vdd}
let hi5v = hi5v[length(hi5v)-1]
let vd6 = v(p6)-v(n6)
let vp6 = vecmax(vd6*w - 10*(1-w)) - vecmin(vd6*w + 10*(1-w))
let d6 = mean((v(xa6.envs)-v(xa6.ref))*w)/nw
let hi6v = vecmax(v(hi6)*wl) gt 0.5*{vdd}
let hi6v = hi6v[length(hi6v)-1]
let vd7 = v(p7)-v(n7)
let vp7 = vecmax(vd7*w - 10*(1-w)) - vecmin(vd7*w + 10*(1-w))
let d7 = mean((v(xa7.envs)-v(xa7.ref))*w)/nw
let hi7v = vecmax(v(hi7)*wl) gt 0.5*{vdd}
let hi7v = hi7v[length(hi7v)-1]
let vd15 = v(p15)-v(n15)
let vp15 = vecmax(vd15*w - 10*(1-w)) - vecmin(vd15*w + 10*(1-w))
let d15 = mean((v(xa15.envs)-v(xa15.ref))*w)/nw
let hi15v = vecmax(v(hi15)*wl) gt 0.5*{vdd}
let hi15v = hi15v[length(hi15v)-1]
let vpp_th = -1
let amp_hi_ok = 0
let nb = 0
if (d0 < 0) and (d1 ge 0)
  let vpp_th = vp0 + (0 - d0)*(vp1 - vp0)/(d1 - d0)
  let nb = nb + 1
  if (hi0v eq 0) and (hi1v eq 1)
    let amp_hi_ok = 1
  end
end
if (d1 < 0) and (d2 ge 0)
  let vpp_th = vp1 + (0 - d1)*(vp2 - vp1)/(d2 - d1)
  let nb = nb + 1
  if (hi1v eq 0) and (hi2v eq 1)
    let amp_hi_ok = 1
  end
end
if (d2 < 0) and (d3 ge 0)
  let vpp_th = vp2 + (0 - d2)*(vp3 - vp2)/(d3 - d2)
  let nb = nb + 1
  if (hi2v eq 0) and (hi3v eq 1)
    let amp_hi_ok = 1
  end
end
if (d3 < 0) and (d4 ge 0)
  let vpp_th = vp3 + (0 - d3)*(vp4 - vp3)/(d4 - d3)
  let nb = nb + 1
  if (hi3v eq 0) and (hi4v eq 1)
    let amp_hi_ok = 1
  end
end
if (d4 < 0) and (d5 ge 0)
  let vpp_th = vp4 + (0 - d4)*(vp5 - vp4)/(d5 - d4)
  let nb = nb + 1
  if (hi4v eq 0) and (hi5v eq 1)
    let amp_hi_ok = 1
  end
end
if (d5 < 0) and (d6 ge 0)
  let vpp_th = vp5 + (0 - d5)*(vp6 - vp5)/(d6 - d5)
  let nb = nb + 1
  if (hi5v eq 0) and (hi6v eq 1)
    let amp_hi_ok = 1
  end
end
if (d6 < 0) and (d7 ge 0)
  let vpp_th = vp6 + (0 - d6)*(vp7 - vp6)/(d7 - d6)
  let nb = nb + 1
  if (hi6v eq 0) and (hi7v eq 1)
    let amp_hi_ok = 1
  end
end
* one bracket, first below, last above
if (nb ne 1) or (d0 ge 0) or (d7 lt 0)
  echo amp bench: the threshold is not bracketed once by AMP 8..63
  quit 1
end
let vpp_63_b15 = vp15
let amp_hi_tgt7 = hi15v
let tgt7_margin_mv = -d15*1e3
let i_on_ua = -mean(i(vdet)*w)/nw*1e6
let i_off_ua = abs(mean(i(voff)*w)/nw)*1e6
echo "# AMP 8: swing $&vp0 Vpp, ENVS - REF $&d0 V, AMP_HI $&hi0v"
echo "# AMP 11: swing $&vp1 Vpp, ENVS - REF $&d1 V, AMP_HI $&hi1v"
echo "# AMP 15: swing $&vp2 Vpp, ENVS - REF $&d2 V, AMP_HI $&hi2v"
echo "# AMP 20: swing $&vp3 Vpp, ENVS - REF $&d3 V, AMP_HI $&hi3v"
echo "# AMP 27: swing $&vp4 Vpp, ENVS - REF $&d4 V, AMP_HI $&hi4v"
echo "# AMP 36: swing $&vp5 Vpp, ENVS - REF $&d5 V, AMP_HI $&hi5v"
echo "# AMP 48: swing $&vp6 Vpp, ENVS - REF $&d6 V, AMP_HI $&hi6v"
echo "# AMP 63: swing $&vp7 Vpp, ENVS - REF $&d7 V, AMP_HI $&hi7v"
echo "vpp_th = $&vpp_th"
echo "amp_hi_ok = $&amp_hi_ok"
echo "vpp_63_b15 = $&vpp_63_b15"
echo "amp_hi_tgt7 = $&amp_hi_tgt7"
echo "tgt7_margin_mv = $&tgt7_margin_mv"
echo "i_on_ua = $&i_on_ua"
echo "i_off_ua = $&i_off_ua"
.endc
.end
