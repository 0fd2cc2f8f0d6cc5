* loop deck common part
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/pll_top.spice"
vdd vdd 0 {vdd}
* mixer load
cli lo_ip 0 150f
cin lo_in 0 150f
cqi lo_qp 0 150f
cqn lo_qn 0 150f
* static codes
@CODES@
