* cpump bench, 10 uA ideal sink at IBIAS
vdd vdd 0 dc {vdd}
vc vc 0 dc {vdd/2}
vh hi 0 dc {vdd}
* shared ICP code
vi2 i2 0 dc 0
vi1 i1 0 dc 0
vi0 i0 0 dc 0
xu hi 0 0 hi hi i2 i1 i0 0 ib_u cu lo_u hi_u vdd 0 cpump
xd 0 hi hi 0 hi i2 i1 i0 0 ib_d cd lo_d hi_d vdd 0 cpump
vu vc cu dc 0
vd vc cd dc 0
ibu ib_u 0 dc 10u
ibd ib_d 0 dc 10u
* idle copy, own supply
vdi vddi 0 dc {vdd}
xi 0 hi 0 hi hi 0 0 0 0 ib_i ci lo_i hi_i vddi 0 cpump
vi vc ci dc 0
ibi ib_i 0 dc 10u
* EN = 0 leakage
xoff hi 0 0 hi 0 0 0 0 0 ib_off coff lo_off hi_off vdd 0 cpump
voff vc coff dc 0
iboff ib_off 0 dc 10u
* park, CPOUT free
xp 0 hi 0 hi hi 0 0 0 hi ib_p cp lo_p hi_p vdd 0 cpump
rp cp 0 1g
ibp ib_p 0 dc 10u
.control
* code 0 over the window
dc vc 0.3 1.5 0.02
let wlo = 2*{vdd}/9
let whi = 7*{vdd}/9
let iup = -1e6*i(vu)
let idn = 1e6*i(vd)
let mm = abs(200*(iup - idn)/(iup + idn))
meas dc mm0_max max mm from=$&wlo to=$&whi
meas dc iu0_09 find iup at=0.9
meas dc id0_09 find idn at=0.9
meas dc iu0_04 find iup at=$&wlo
meas dc id0_04 find idn at=$&wlo
meas dc iu0_14 find iup at=$&whi
meas dc id0_14 find idn at=$&whi
let ileak = 1e9*i(voff)
meas dc ioff_09 find ileak at=0.9
let isup = -1e6*i(vdi)
meas dc isup_09 find isup at=0.9
meas dc vt_lo when v(lo_i)=0.9
meas dc vt_hi when v(hi_i)=0.9
meas dc vp find v(cp) at=0.9
let chk0 = mm0_max + iu0_09 + id0_09 + ioff_09 + isup_09 + vt_lo + vt_hi + vp
set mm0 = "$&mm0_max"
set iu0 = "$&iu0_09"
set iu0l = "$&iu0_04"
set id0l = "$&id0_04"
set iu0h = "$&iu0_14"
set id0h = "$&id0_14"
set id0 = "$&id0_09"
set vtl = "$&vt_lo"
set vth = "$&vt_hi"
set vpk = "$&vp"
set ioff = "$&ioff_09"
set isup = "$&isup_09"
echo "window_lo_v = $&wlo"
echo "window_hi_v = $&whi"
* code 7 over the window
alter vi2 dc = {vdd}
alter vi1 dc = {vdd}
alter vi0 dc = {vdd}
dc vc 0.3 1.5 0.02
let wlo = 2*{vdd}/9
let whi = 7*{vdd}/9
let iup = -1e6*i(vu)
let idn = 1e6*i(vd)
let mm = abs(200*(iup - idn)/(iup + idn))
meas dc mm7_max max mm from=$&wlo to=$&whi
meas dc iu7_09 find iup at=0.9
meas dc id7_09 find idn at=0.9
meas dc iu7_04 find iup at=$&wlo
meas dc id7_04 find idn at=$&wlo
meas dc iu7_14 find iup at=$&whi
meas dc id7_14 find idn at=$&whi
let chk7 = mm7_max + iu7_09 + id7_09
let mmax = mm7_max
if $mm0 gt mm7_max
  let mmax = $mm0
end
echo "mismatch_pct_max = $&mmax"
echo "mismatch_pct_code0 = $mm0"
echo "mismatch_pct_code7 = $&mm7_max"
echo "i_up_ua = $iu0"
echo "i_dn_ua = $id0"
echo "i_up_lo_ua = $iu0l"
echo "i_dn_lo_ua = $id0l"
echo "i_up_hi_ua = $iu0h"
echo "i_dn_hi_ua = $id0h"
echo "i_up_code7_ua = $&iu7_09"
echo "i_dn_code7_ua = $&id7_09"
echo "i_up_code7_lo_ua = $&iu7_04"
echo "i_dn_code7_lo_ua = $&id7_04"
echo "i_up_code7_hi_ua = $&iu7_14"
echo "i_dn_code7_hi_ua = $&id7_14"
echo "tune_lo_v = $vtl"
echo "tune_hi_v = $vth"
echo "vt_hold_v = $vpk"
echo "ioff_na = $ioff"
echo "idd_idle_code0_ua = $isup"
* codes 1..6, UP only
alter vi2 dc = 0
alter vi1 dc = 0
alter vi0 dc = {vdd}
op
let icp1 = -1e6*i(vu)
echo "icp_code1_ua = $&icp1"
alter vi1 dc = {vdd}
alter vi0 dc = 0
op
let icp2 = -1e6*i(vu)
echo "icp_code2_ua = $&icp2"
alter vi0 dc = {vdd}
op
let icp3 = -1e6*i(vu)
echo "icp_code3_ua = $&icp3"
alter vi2 dc = {vdd}
alter vi1 dc = 0
alter vi0 dc = 0
op
let icp4 = -1e6*i(vu)
echo "icp_code4_ua = $&icp4"
alter vi0 dc = {vdd}
op
let icp5 = -1e6*i(vu)
echo "icp_code5_ua = $&icp5"
alter vi1 dc = {vdd}
alter vi0 dc = 0
op
let icp6 = -1e6*i(vu)
echo "icp_code6_ua = $&icp6"
.endc
.end
