katydid-lo model bench: the pump's current per ICP code, its park and its window comparator (filled by tcl/modeldecks.tcl)
* cpump fed by bias_gen as in pll_top; CPOUT held by a source at mid-supply. Operating points only:
* UP on, then DN on, at each ICP code; VT_HOLD on with CPOUT 0.1 V either side of mid-supply (the park's
* Thevenin source); then CPOUT swept with the pump idle for the TUNE_LO and TUNE_HI thresholds. .noise at
* each code with UP or DN on (the noise budget's pump source): the noise current into the holding source.
* The loop filter's five values by AC analysis (the model's filter and the noise budget's).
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
* the noise current into CPOUT's holding source as a voltage (1 V/A) for .noise, and the input source .noise
* names; neither touches the pump's operating points
bpn pn 0 v = i(vcp)
vnd nd 0 dc 0 ac 1
rnd nd 0 1k
* loop_filter at this corner, biased at mid-supply: AC current into CPOUT with VTUNE held
* (Y = sC1 + sC2/(1+sR2C2) + 1/R3), and CPOUT driven with VTUNE open (V(VTUNE)/V(CPOUT) = 1/(1+sR3C3))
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
