* bias_gen: the charge pump's reference current, from a beta multiplier that does not follow VDD.
* Ports: IBIAS_CP  sinks the pump's reference current from the pump's IBIAS pin (about 10 uA at tt)
*        EN        high runs it (start-up included); low stops every branch and the output
*        VDD VSS
* The current is 2 (1 - 1/sqrt(K))^2 / (un Cox (W/L) R^2) of a res_high_po and an nfet pair near 0.4 V over
* VT: 2.5 % over 1.71..1.89 V (bias bench). Against tt it is 1.057 times at ss_hot and 0.892 times at ff_cold
* (the nfet's mobility against R), the way the pump table wants it (doc/notes/pump.md, F14).
* Leaf (sizes and their reasons beside the devices): xschem/bias_gen/bias_gen_ref.sch.
.subckt bias_gen IBIAS_CP EN VDD VSS
xref IBIAS_CP EN VDD VSS bias_gen_ref
.ends bias_gen
