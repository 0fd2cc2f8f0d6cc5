* amp bench: amp_reader on a running VCO (band 7, VTUNE 0.9 V, 40 fF divider load a side), TGT 3 (1.2 Vpp).
* Two oscillators, one at AMP 20 (swing below the target) and one at AMP 36 (above); each has an amp_reader
* with DET_EN = 1 clocked at 500 MHz. A third amp_reader with DET_EN = 0 sits on the first tank, fed from
* its own supply: its current is i_off_ua. AMP_HI is read at the end, after 15 comparator decisions (30 ns); swing and currents over 26..30 ns.
* Prints vpp_below, vpp_above (differential swing), amp_hi_below, amp_hi_above (0/1), i_on_ua, i_off_ua.
vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
voff voff 0 {vdd}
vt vt 0 0.9
vhi h 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
vden den 0 {vdd}
* AMP 20 = 010100, AMP 36 = 100100, BAND 7 = 0111, TGT 3 = 011
xv1 p1 n1 vt 0 h h h 0 h 0 h 0 0 vdd 0 lc_vco
xc1 p1 n1 0 coil
cd1p p1 0 40f
cd1n n1 0 40f
xa1 p1 n1 0 h 0 h 0 0 0 h h den clk hi1 vdet 0 amp_reader
xoff p1 n1 0 h 0 h 0 0 0 h h 0 clk hioff voff 0 amp_reader
xv2 p2 n2 vt 0 h h h h 0 0 h 0 0 vdd 0 lc_vco
xc2 p2 n2 0 coil
cd2p p2 0 40f
cd2n n2 0 40f
xa2 p2 n2 h 0 0 h 0 0 0 h h den clk hi2 vdd 0 amp_reader
ik1 n1 p1 pulse(0 2m 50p 20p 20p 100p 1)
ik2 n2 p2 pulse(0 2m 50p 20p 20p 100p 1)
.control
option method=trap
tran 4p 30n 0 4p
let vd1 = v(p1)-v(n1)
let vd2 = v(p2)-v(n2)
* windowed reductions (no meas: its own "name = value" lines would read as figures)
let w = time ge 26e-9
let n = length(time)
let vpp_below = vecmax(vd1*w - 10*(1-w)) - vecmin(vd1*w + 10*(1-w))
let vpp_above = vecmax(vd2*w - 10*(1-w)) - vecmin(vd2*w + 10*(1-w))
let amp_hi_below = v(hi1)[n-1] gt 0.9
let amp_hi_above = v(hi2)[n-1] gt 0.9
let i_on_ua = -mean(i(vdet)*w)/mean(w)*1e6
let i_off_ua = abs(mean(i(voff)*w)/mean(w))*1e6
print vpp_below vpp_above amp_hi_below amp_hi_above i_on_ua i_off_ua
.endc
.end
