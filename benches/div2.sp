* div2 bench: vco source, lo_buf load, doc/notes/dividers.md
.param tin = {1/fin}
* tank loss a side, Q w L / 2: 368 / 2 ohm
.param rsrc = 184
vdd vdd 0 {vdd}
* lo_buf supply
vddb vddb 0 {vdd}
* vco, 1.0 Vpp diff about 0.9 V
vinp sinp 0 sin(0.9 0.25 {fin})
vinn sinn 0 sin(0.9 -0.25 {fin})
rsp sinp inp {rsrc}
rsn sinn inn {rsrc}
* vco to divider, 200 um met3, 18.9 fF a side
cwinp inp 0 18.9f
cwinn inn 0 18.9f
ven en 0 {vdd}
xdut inp inn ip in qp qn en vdd 0 div2
* top-level wires to lo_buf, 6 fF, kept with drawn div2
cwip ip 0 6f
cwin in 0 6f
cwqp qp 0 6f
cwqn qn 0 6f
xbuf ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd en vddb 0 lo_buf
* mixer 150 fF and lo line 21 fF
clip lo_ip 0 171f
clin lo_in 0 171f
clqp lo_qp 0 171f
clqn lo_qn 0 171f
* mmd clock 16 fF (ck_cin_ff, benches/mmd.sp) and wire 8 fF
cck ck_mmd 0 24f
.ic v(ip)=1.8 v(in)=1.4 v(qp)=1.8 v(qn)=1.4
.options method=trap
.tran {tin/50} {4n + 36*2*tin}
.control
run
let vi = v(inp) - v(inn)
let vo = v(ip) - v(in)
* 64 input, 32 output periods after start-up
meas tran ti0 when vi=0 rise=20
meas tran ti1 when vi=0 rise=84
meas tran to0 when vo=0 rise=10
meas tran to1 when vo=0 rise=42
meas tran idd avg i(vdd) from=to0 to=to1
meas tran vimax max vi from=to0 to=to1
meas tran vimin min vi from=to0 to=to1
meas tran vomax max vo from=to0 to=to1
meas tran vomin min vo from=to0 to=to1
let tper_in = (ti1 - ti0) / 64
let tper_out = (to1 - to0) / 32
let r = tper_out / tper_in
let i_ma = -idd * 1000
let vin_vpp = vimax - vimin
let vout_vpp = vomax - vomin
if ti1 > ti0 and to1 > to0 and r > 0 and r < 100
  echo ratio = $&r
else
  echo div2 bench: no division ratio (input or output crossings missing)
  quit 1
end
echo i_div2_ma = $&i_ma
echo vin_vpp = $&vin_vpp
echo vout_vpp = $&vout_vpp
.endc
.end
