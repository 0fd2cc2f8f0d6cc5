* lo_buf bench: the LO buffers between their real neighbours.
* Source: the div2 cell, itself driven as in benches/div2.sp by the VCO (1.0 Vpp differential sine at
* 4.96 GHz behind the tank's 184 ohm a side, with the 18.9 fF VCO-to-divider wire), so the buffers see the
* CML latch outputs and their quadrature as built. div2's outputs reach lo_buf through the top level's
* 6 fF wires. Load: the mixer's 150 fF and the LO lines' 21 fF on each LO output, and the mmd cell (P = 8,
* running after 2 ns of reset) on CK_MMD through its 8 fF wire (wire loads as in spice/pll_top.spice). div2 and mmd have their
* own supplies, so the power is lo_buf's alone.
* Prints LO_IP 10-90 % rise and fall times, LO_IP duty cycle, the LO_QP-LO_IP delay in degrees,
* the CK_MMD swing, and the supply power, over LO cycles 25..35 (after the start-up); duty and I/Q are
* means over eight periods.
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
cwinp inp 0 18.9f
cwinn inn 0 18.9f
xdiv inp inn ip in qp qn en vddd 0 div2
* the latches start apart, about div2's mean output level, so lo_buf's AC-coupled inputs start near their
* settled bias (their coupling settles with 100 fF x 51 kohm, about 5 ns)
.ic v(ip)=1.65 v(in)=1.45 v(qp)=1.65 v(qn)=1.45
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
* the mmd held in reset for the first 2 ns, so the operating point is a defined state and the .ic holds
vrst rstn 0 pwl(0 0 2n 0 2.05n {vdd})
xmmd ck_mmd vddm 0 0 0 rstn fdiv vddm 0 mmd
cwfd fdiv 0 16f
.options method=trap
.tran {1/fvco/50} {74/fvco}
.control
run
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
* duty and I/Q: means over the eight LO_IP periods after tup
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
