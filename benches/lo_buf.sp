* lo_buf bench: the LO buffers between their real neighbours.
* Source: the div2 cell, itself driven as in benches/div2.sp by the VCO (1.0 Vpp differential sine at
* 4.96 GHz behind the tank's 184 ohm a side, with the 14 fF VCO-to-divider wire), so the buffers see the
* CML latch outputs and their quadrature as built. div2's outputs reach lo_buf through the top level's
* 6 fF wires. Load: the mixer's 150 fF and the LO lines' 21 fF on each LO output, and the mmd cell (P = 8,
* running) on CK_MMD through its 8 fF wire (wire loads as in spice/pll_top.spice). div2 and mmd have their
* own supplies, so the power is lo_buf's alone.
* Prints LO_IP 10-90 % rise and fall times, LO_IP duty cycle, the LO_QP-LO_IP delay in degrees,
* the CK_MMD swing, and the supply power, all over LO cycles 15..35.
.param fvco = 4.96e9
.param rsrc = 184
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddm vddm 0 {vdd}
ven en 0 {vdd}
vinp sinp 0 sin(0.9 0.25 {fvco})
vinn sinn 0 sin(0.9 -0.25 {fvco})
rsp sinp inp {rsrc}
rsn sinn inn {rsrc}
cwinp inp 0 14f
cwinn inn 0 14f
xdiv inp inn ip in qp qn en vddd 0 div2
.ic v(ip)=1.8 v(in)=1.4 v(qp)=1.8 v(qn)=1.4
cwip ip 0 6f
cwin in 0 6f
cwqp qp 0 6f
cwqn qn 0 6f
xdut ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd en vdd 0 lo_buf
clip lo_ip 0 171f
clin lo_in 0 171f
clqp lo_qp 0 171f
clqn lo_qn 0 171f
cwck ck_mmd 0 8f
xmmd ck_mmd vddm 0 0 0 vddm fdiv vddm 0 mmd
cwfd fdiv 0 16f
.options method=trap
.tran {1/fvco/50} {72/fvco}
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
