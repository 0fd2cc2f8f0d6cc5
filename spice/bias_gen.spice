* pump reference current, beta multiplier
.subckt bias_gen IBIAS_CP EN VDD VSS
* 10 uA at tt, doc/notes/pump.md
xref IBIAS_CP EN VDD VSS bias_gen_ref
.ends bias_gen
