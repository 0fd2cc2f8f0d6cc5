* bias_gen: resistor-referenced reference current for the charge pump.
* Ports: IBIAS_CP  sinks the pump's reference current from the pump's IBIAS pin (about 10 uA at tt)
*        EN        high runs it; low stops the reference branch and the output
*        VDD VSS
* The current is (VDD - VGS)/R of a res_high_po reference mirrored 1:1, so it follows VDD and the
* resistor's spread; the pump's ICP code table absorbs both.
* Leaf (sizes and their reasons beside the devices): xschem/bias_gen/bias_gen_ref.sch.
.subckt bias_gen IBIAS_CP EN VDD VSS
xref IBIAS_CP EN VDD VSS bias_gen_ref
.ends bias_gen
