katydid-lo model bench: the PFD's reset pulse and its delayed outputs (filled by tcl/modeldecks.tcl)
* REF and FDIV together, 20 fF loads
.include "@HEADER@"
.include "@NETLIST@"
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
vfdiv fdiv 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
@INST@
.control
set num_threads=1
option method=trap
tran 2p 30n 0 2p
let vh = 0.5*vdd
@MEAS@
echo katydid run complete
.endc
.end
