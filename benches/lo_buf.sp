* lo_buf bench: div2 source, mixer and mmd load, doc/notes/dividers.md
.param fvco = 4.96e9
* tank loss a side, as benches/div2.sp
.param rsrc = 184
vdd vdd 0 {vdd}
* div2 and mmd supplies, so the power is lo_buf's
vddd vddd 0 {vdd}
vddm vddm 0 {vdd}
ven en 0 {vdd}
* vco, 1.0 Vpp diff about 0.9 V
vinp sinp 0 sin(0.9 0.25 {fvco})
vinn sinn 0 sin(0.9 -0.25 {fvco})
rsp sinp inp {rsrc}
rsn sinn inn {rsrc}
* vco to divider wire
cwinp inp 0 18.9f
cwinn inn 0 18.9f
xdiv inp inn ip in qp qn en vddd 0 div2
* latches apart at div2's mean level, coupling near its bias
.ic v(ip)=1.65 v(in)=1.45 v(qp)=1.65 v(qn)=1.45
* top-level wires, 6 fF
cwip ip 0 6f
cwin in 0 6f
cwqp qp 0 6f
cwqn qn 0 6f
xdut ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd en vdd 0 lo_buf
* mixer 150 fF and lo line 21 fF
clip lo_ip 0 171f
clin lo_in 0 171f
clqp lo_qp 0 171f
clqn lo_qn 0 171f
* mmd clock wire
cwck ck_mmd 0 8f
* mmd P = 8, reset for 2 ns: a defined op for the .ic
vrst rstn 0 pwl(0 0 2n 0 2.05n {vdd})
xmmd ck_mmd vddm 0 0 0 rstn fdiv vddm 0 mmd
* fdiv wire
cwfd fdiv 0 16f
.options method=trap
.tran {1/fvco/50} {74/fvco}
.control
run
* lo cycles 25 to 35
let tlo = 1/2.48e9
let t0 = 25*tlo
let t1 = 35*tlo
let vl = 0.1*v(vdd)[0]
let vm = 0.5*v(vdd)[0]
let vu = 0.9*v(vdd)[0]
meas tran tup when v(lo_ip)=$&vm rise=1 from=$&t0
meas tran tup9 when v(lo_ip)=$&vm rise=9 from=$&t0
meas tran tdn when v(lo_ip)=$&vm fall=1 from=$&tup
meas tran tr trig v(lo_ip) val=$&vl rise=1 td=$&tdn targ v(lo_ip) val=$&vu rise=1 td=$&tdn
meas tran tf trig v(lo_ip) val=$&vu fall=1 td=$&tup targ v(lo_ip) val=$&vl fall=1 td=$&tup
meas tran ckmax max v(ck_mmd) from=t0 to=t1
meas tran ckmin min v(ck_mmd) from=t0 to=t1
meas tran idd avg i(vdd) from=t0 to=t1
* duty and iq, means over 8 periods
let per = (tup9 - tup)/8
let sdn = 0
let sdq = 0
let k = 1
while k < 9
  meas tran tuk when v(lo_ip)=$&vm rise=$&k from=$&t0
  meas tran tdk when v(lo_ip)=$&vm fall=1 from=$&tuk
  meas tran tqk when v(lo_qp)=$&vm rise=1 from=$&tuk
  let sdn = sdn + (tdk - tuk)/8
  let sdq = sdq + (tqk - tuk)/8
  let k = k + 1
end
let duty = 100*sdn/per
let iq = 360*sdq/per
let rise_ps = tr*1e12
let fall_ps = tf*1e12
let ckvpp = ckmax - ckmin
let p_mw = -idd*v(vdd)[0]*1000
if per > 0.9*tlo and per < 1.1*tlo and tr > 0 and tr < tlo/2 and tf > 0 and tf < tlo/2
  echo lo_rise_ps = $&rise_ps
  echo lo_fall_ps = $&fall_ps
  echo lo_duty_pct = $&duty
  echo lo_iq_deg = $&iq
  echo ck_mmd_vpp = $&ckvpp
  echo p_lobuf_mw = $&p_mw
else
  echo lo_buf bench: LO_IP does not run at 2.48 GHz with full edges
  quit 1
end
.endc
.end
