* div2 bench: the divide-by-two between its real neighbours.
* Source: the VCO, a 1.0 Vpp differential sine at {fin} (0.25 V a side about the VCO's 0.9 V common mode)
* behind 184 ohm a side. That is the tank's output impedance at resonance taken as its loss resistance,
* Q w L = 10 x 2 pi 4.88 GHz x 1.2 nH = 368 ohm differential; the core's negative resistance, which raises
* it, is left out, so the divider's kick-back disturbs the source more than in the VCO. The VCO-to-divider
* wire of spice/pll_top.spice (200 um of 1 um met3, 18.9 fF a side) loads the divider's side of it, so the
* gates see a little less than 1.0 Vpp.
* Load: the lo_buf cell on IP IN QP QN through the top level's wire loads (6 fF each), the mixer's
* 150 fF and the LO lines' 21 fF on each LO output, and on CK_MMD its 8 fF wire and the mmd's clock
* input, 16 fF (ck_cin_ff of benches/mmd.sp at tt; the mmd cell itself would make this run five times
* longer and does not reach back to div2). Wire loads as in spice/pll_top.spice. lo_buf has its own
* supply. These wires run between blocks, so they stay now that div2 is drawn: its extracted netlist
* (signoff/katydid.toml and signoff/div2.toml give its layout) holds only the wiring inside the cell.
* Prints the division ratio over 32 output periods after 4 ns of start-up, div2's supply current, the
* differential swing at div2's input pins (vin_vpp) and at its I outputs (vout_vpp).
.param tin = {1/fin}
.param rsrc = 184
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vinp sinp 0 sin(0.9 0.25 {fin})
vinn sinn 0 sin(0.9 -0.25 {fin})
rsp sinp inp {rsrc}
rsn sinn inn {rsrc}
cwinp inp 0 18.9f
cwinn inn 0 18.9f
ven en 0 {vdd}
xdut inp inn ip in qp qn en vdd 0 div2
cwip ip 0 6f
cwin in 0 6f
cwqp qp 0 6f
cwqn qn 0 6f
xbuf ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd en vddb 0 lo_buf
clip lo_ip 0 171f
clin lo_in 0 171f
clqp lo_qp 0 171f
clqn lo_qn 0 171f
cck ck_mmd 0 24f
.ic v(ip)=1.8 v(in)=1.4 v(qp)=1.8 v(qn)=1.4
.options method=trap
.tran {tin/50} {4n + 36*2*tin}
.control
run
let vi = v(inp) - v(inn)
let vo = v(ip) - v(in)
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
