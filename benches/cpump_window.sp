* cpump window bench, TUNE_LO and TUNE_HI thresholds
* prints each threshold in V and as a share of VDD
vdd vdd 0 dc {vdd}
vh hi 0 dc {vdd}
vc vc 0 dc {vdd/2}
xi 0 hi 0 hi hi 0 0 0 0 ib ci tlo thi vdd 0 cpump
vi vc ci dc 0
ib ib 0 dc 10u
.control
dc vc 0.3 0.5 0.005
* vdd as shell variables
let vd = v(vdd)[0]
let vhalf = vd/2
set vds = "$&vd"
set vhs = "$&vhalf"
meas dc vt_lo when v(tlo)=$vhs
let flo = vt_lo/$vds
set vtl = "$&vt_lo"
set fl = "$&flo"
dc vc 1.2 1.6 0.005
meas dc vt_hi when v(thi)=$vhs
let fhi = vt_hi/$vds
echo "tune_lo_v = $vtl"
echo "tune_hi_v = $&vt_hi"
echo "tune_lo_frac = $fl"
echo "tune_hi_frac = $&fhi"
.endc
.end
