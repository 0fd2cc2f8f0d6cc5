katydid-lo loop bench: the dividers on transistors from an ideal VCO signal (filled by benches/loop.tcl)
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
* ideal vco output, 1.2 Vpp
vinp inp 0 sin({0.5*vdd} 0.3 @FVCO@)
vinn inn 0 sin({0.5*vdd} -0.3 @FVCO@)
xdiv2  inp inn ip in qp qn vdd vdd 0 div2
xlobuf ip in qp qn lo_ip lo_in lo_qp lo_qn ck_mmd vdd vdd 0 lo_buf
cli lo_ip 0 150f
cin lo_in 0 150f
cqi lo_qp 0 150f
cqn lo_qn 0 150f
* modulus 24, P 8
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vrstn rstn 0 pwl(0 0 @TREL@ 0 @TRELR@ {vdd})
xmmd ck_mmd p3 p2 p1 p0 rstn fdiv vdd 0 mmd
* REF buffer, kit clkbuf
@KITCELLS@
brefs refsrc 0 v={0.5*vdd}*(1+tanh(35*sin(2*pi*1e8*(time-2e-9))))
xrefbuf refsrc 0 0 vdd vdd refb sky130_fd_sc_hd__clkbuf_4
xpfdl refb 0 pu pub pd pdb prd pfd_dly vdd 0 pfd
.options method=trap
.control
save v(inp) v(inn) v(ip) v(in) v(ck_mmd) v(fdiv) v(refsrc) v(refb)
tran 3.9973p @TSTOP@ 0 3.9973p
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(inp) v(inn) v(ip) v(in) v(ck_mmd) v(fdiv) v(refsrc) v(refb)
echo katydid run complete
.endc
.end
