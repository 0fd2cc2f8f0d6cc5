* lo_buf bench: ideal CML-like I/Q at 2.48 GHz: sines of 0.23 V amplitude a side around 1.55 V
* (div2's output level and swing at tt), each through 800 ohm (div2's load resistor); Q lags I
* by 90 degrees. 150 fF on each LO output, 15 fF on CK_MMD (the MMD's first cell).
* Prints LO_IP 10-90 % rise and fall times, LO_IP duty cycle, the LO_QP-LO_IP delay in degrees,
* the CK_MMD swing, and the supply power, all over cycles 15..35.
.param flo = 2.48e9
vdd vdd 0 {vdd}
ven en 0 {vdd}
vip sip 0 sin(1.55 0.23 {flo} 0 0 0)
vin sin 0 sin(1.55 0.23 {flo} 0 0 180)
vqp sqp 0 sin(1.55 0.23 {flo} 0 0 -90)
vqn sqn 0 sin(1.55 0.23 {flo} 0 0 90)
rip sip ip 800
rin sin in 800
rqp sqp qp 800
rqn sqn qn 800
xdut ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd en vdd 0 lo_buf
clip lo_ip 0 150f
clin lo_in 0 150f
clqp lo_qp 0 150f
clqn lo_qn 0 150f
cck ck_mmd 0 15f
.options method=trap
.tran {1/flo/50} {36/flo}
.control
run
let tlo = 1/2.48e9
let t0 = 15*tlo
let t1 = 35*tlo
let vl = 0.1*v(vdd)[0]
let vm = 0.5*v(vdd)[0]
let vu = 0.9*v(vdd)[0]
meas tran tr trig v(lo_ip) val=$&vl rise=20 targ v(lo_ip) val=$&vu rise=20
meas tran tf trig v(lo_ip) val=$&vu fall=20 targ v(lo_ip) val=$&vl fall=20
meas tran tup when v(lo_ip)=$&vm rise=20
meas tran tdn when v(lo_ip)=$&vm fall=20
meas tran tup2 when v(lo_ip)=$&vm rise=21
meas tran tq when v(lo_qp)=$&vm rise=20
meas tran ckmax max v(ck_mmd) from=t0 to=t1
meas tran ckmin min v(ck_mmd) from=t0 to=t1
meas tran idd avg i(vdd) from=t0 to=t1
let per = tup2 - tup
let dn = tdn - tup
if dn < 0
  let dn = dn + per
end
let duty = 100*dn/per
let dq = tq - tup
while dq < 0
  let dq = dq + per
end
while dq >= per
  let dq = dq - per
end
let iq = 360*dq/per
let rise_ps = tr*1e12
let fall_ps = tf*1e12
let ckvpp = ckmax - ckmin
let p_mw = -idd*v(vdd)[0]*1000
if per > 0.9*tlo and per < 1.1*tlo
  echo lo_rise_ps = $&rise_ps
  echo lo_fall_ps = $&fall_ps
  echo lo_duty_pct = $&duty
  echo lo_iq_deg = $&iq
  echo ck_mmd_vpp = $&ckvpp
  echo p_lobuf_mw = $&p_mw
else
  echo lo_buf bench: LO_IP does not run at 2.48 GHz
  quit 1
end
.endc
.end
