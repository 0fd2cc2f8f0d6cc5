* cpump window bench: the window comparator's TUNE_LO and TUNE_HI thresholds alone, for the crossing corners.
* One pump, enabled and idle (UP = DN = 0, VT_HOLD = 0, code 0), 10 uA sunk at IBIAS as in benches/cpump.sp.
* CPOUT is swept in 5 mV steps over 0.30..0.50 V and 1.20..1.60 V, around the window's ends (2/9 and 7/9 of
* VDD: 0.38..0.42 V and 1.33..1.47 V over 1.71..1.89 V). A threshold is where the output crosses VDD/2.
* Prints each threshold in volts and as a share of VDD (design values 2/9 = 0.2222 and 7/9 = 0.7778).
* An output that does not cross within its sweep leaves its measure empty, and the run fails.
* Short on purpose: one cell and two short sweeps (benches/cpump.sp, the pump's whole bench, takes about
* 100 s a corner).
vdd vdd 0 dc {vdd}
vh hi 0 dc {vdd}
vc vc 0 dc {vdd/2}
xi 0 hi 0 hi hi 0 0 0 0 ib ci tlo thi vdd 0 cpump
vi vc ci dc 0
ib ib 0 dc 10u
.control
dc vc 0.3 0.5 0.005
* VDD and its half as shell variables: a vector stays with the sweep that made it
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
