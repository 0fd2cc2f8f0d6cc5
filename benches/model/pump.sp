katydid-lo model bench: the pump's current per ICP code, its park and its window comparator (filled by tcl/modeldecks.tcl)
* pump currents, park, window and noise per code
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
xbias ibias vdd vdd 0 bias_gen
xcp up upb dn dnb en icp2 icp1 icp0 vthold ibias cpout tune_lo tune_hi vdd 0 cpump
vcp cpout 0 {0.5*vdd}
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vvth vthold 0 0
vi2 icp2 0 0
vi1 icp1 0 0
vi0 icp0 0 0
* noise current as a voltage
bpn pn 0 v = i(vcp)
vnd nd 0 dc 0 ac 1
rnd nd 0 1k
* loop filter at mid-supply
xfa cpa vta 0 loop_filter
vfa vta 0 dc {0.5*vdd} ac 0
ifa 0 cpa dc 0 ac 1
xfb cpb vtb 0 loop_filter
vfb cpb 0 dc {0.5*vdd} ac 1
.control
set num_threads=1
@POINTS@
echo katydid run complete
.endc
.end
