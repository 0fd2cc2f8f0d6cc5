katydid-lo model bench: the PFD's reset pulse and its delayed outputs (filled by tcl/modeldecks.tcl)
* REF and FDIV rise together (zero offset) every 10 ns, 50 ps edges; each output loaded with 20 fF (the
* pump's gates). UP's pulse width is the reset path; REF_DLY (and FDIV_DLY where the cell has it) behind
* REF (FDIV) at VDD/2, in the third cycle.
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
