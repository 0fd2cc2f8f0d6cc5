katydid-lo loop bench: the pump's current and the filter's values at this corner, for the model (filled by benches/loop.tcl)
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
* pump at the lock's ICP, UP and DN copies
vvc vc 0 @VLOCK@
vi2 i2 0 @ICP2@
vi1 i1 0 @ICP1@
vi0 i0 0 @ICP0@
xbu ibu vdd vdd 0 bias_gen
xbd ibd vdd vdd 0 bias_gen
xu vdd 0 0 vdd vdd i2 i1 i0 0 ibu cu lou hiu vdd 0 cpump
xd 0 vdd vdd 0 vdd i2 i1 i0 0 ibd cd lod hid vdd 0 cpump
vu vc cu 0
vd vc cd 0
* filter admittances at VLOCK
xfa cpa vta 0 loop_filter
vfa vta 0 dc @VLOCK@ ac 0
ifa 0 cpa dc 0 ac 1
xfb cpb vtb 0 loop_filter
vfb cpb 0 dc @VLOCK@ ac 1
.control
op
let i_up = -i(vu)
let i_dn = i(vd)
print i_up i_dn
ac dec 20 10 1e9
let r3v = real(v(cpa)/i(vfa))
let yp = 1/v(cpa) - 1/r3v
let ypr = real(yp)
let ypc = imag(yp)/(2*pi*frequency)
let tau3 = imag(1/v(vtb))/(2*pi*frequency)
let r3 = -1
let gr2 = -1
let c1 = -1
let ctot = -1
let t3 = -1
meas ac r3 find r3v at=1e3
meas ac gr2 find ypr at=3e8
meas ac c1 find ypc at=3e8
meas ac ctot find ypc at=10
meas ac t3 find tau3 at=1e6
let f_r2 = 1/gr2
let f_c1 = c1
let f_c2 = ctot - c1
let f_r3 = r3
let f_c3 = t3/r3
print f_r2 f_c2 f_c1 f_r3 f_c3
echo katydid run complete
.endc
.end
