* Shared part of the loop decks: corner header, cell netlists, top level, supplies, mixer load.
* Filled by benches/loop.tcl: @HEADER@ @NETLIST@ @ROOT@ @BAND@ @AMP@ @ICP@ @VDD@
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/pll_top.spice"
vdd vdd 0 {vdd}
* mixer load: 150 fF on each LO line
cli lo_ip 0 150f
cin lo_in 0 150f
cqi lo_qp 0 150f
cqn lo_qn 0 150f
* static codes (band, amplitude, pump current) as the logic holds them in lock
@CODES@
