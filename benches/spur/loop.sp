katydid-lo spur bench: PFD, pump, bias and filter on transistors, closed through a behavioural VCO and an ideal divider (filled by benches/spur.tcl)
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
* REF, 100 MHz
bref ref 0 v={0.5*vdd}*(1+tanh(35*sin(2*pi*1e8*time-0.5*pi)))
* behavioural vco and divider as one phase
* dV(TH)/dt = 1e12 x KVCO x (V(VTUNE) - VLOCK) / (NVCO x 100 MHz)
bth 0 th i=@KPS@*(v(vtune)-@VLOCK@)
cth th 0 1
rth th 0 1e15
bfdiv fdiv 0 v={0.5*vdd}*(1+tanh(35*sin(2*pi*(1e8*time+1e-4*v(th))-0.5*pi)))
* blocks as in pll_top
xpfd   ref fdiv up upb dn dnb ref_dly fdiv_dly vdd 0 pfd
xcp    up upb dn dnb vdd icp2 icp1 icp0 0 ibias cpo tune_lo tune_hi vdd 0 cpump
vcpm   cpo cpout 0
xlf    cpout vtune 0 loop_filter
xbias  ibias vdd vdd 0 bias_gen
@CODES@
* wire loads
cwfdiv fdiv     0 16f
cwref  ref      0 27f
cwup   up       0 6f
cwupb  upb      0 6f
cwdn   dn       0 6f
cwdnb  dnb      0 6f
cwcp   cpout    0 3f
cwvt   vtune    0 18f
cwib   ibias    0 8f
cwrd   ref_dly  0 16f
cwfdd  fdiv_dly 0 16f
cwtlo  tune_lo  0 24f
cwthi  tune_hi  0 24f
* start in lock
.ic v(cpout)=@VLOCK@ v(vtune)=@VLOCK@ v(xlf.xrc.r2c2)=@VLOCK@ v(th)=@TH0@
.options method=trap
.control
save v(ref) v(fdiv) v(vtune) v(cpout) v(th) i(vcpm)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(ref) v(fdiv) v(vtune) v(th) i(vcpm)
echo katydid run complete
.endc
.end
