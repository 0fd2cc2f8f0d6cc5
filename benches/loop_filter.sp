* loop_filter bench, ac admittances at VDD/2
.param vmid={vdd/2}
xa cpa vta 0 loop_filter
vsa vta 0 dc {vmid} ac 0
ia 0 cpa dc 0 ac 1
xb cpb vtb 0 loop_filter
vsb cpb 0 dc {vmid} ac 1
.control
ac dec 20 10 1e9
* R3 from the VTUNE source current
let r3v = real(v(cpa)/i(vsa))
let yp = 1/v(cpa) - 1/r3v
let ypr = real(yp)
let ypc = imag(yp)/(2*pi*frequency)
let hb = 1/v(vtb)
let tau3 = imag(hb)/(2*pi*frequency)
meas ac r3 find r3v at=1e3
meas ac gr2 find ypr at=3e8
meas ac c1 find ypc at=3e8
meas ac ctot find ypc at=10
meas ac t3 find tau3 at=1e6
let c2 = ctot - c1
let r2 = 1/gr2
let c3 = t3/r3
let fz = 1/(2*pi*r2*c2)
let fp2 = 1/(2*pi*r2*c1*c2/(c1+c2))
let fp3 = 1/(2*pi*t3)
let okv = (r2 gt 0) * (c1 gt 0) * (c2 gt 0) * (c3 gt 0) * (r3 gt 0)
if okv = 0
  echo loop_filter bench failed: a component value is not positive
  quit 1
end
let r2_kohm = r2/1e3
let c2_pf = c2*1e12
let c1_pf = c1*1e12
let r3_kohm = r3/1e3
let c3_pf = c3*1e12
let fz_khz = fz/1e3
let fp2_mhz = fp2/1e6
let fp3_mhz = fp3/1e6
print r2_kohm c2_pf c1_pf r3_kohm c3_pf fz_khz fp2_mhz fp3_mhz
* dc check, VTUNE equals CPOUT
op
let dc_vtune_err_mv = 1000*(v(vtb) - v(cpb))
print dc_vtune_err_mv
.endc
.end
