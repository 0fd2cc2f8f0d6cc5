* bias_gen: resistor-referenced reference current for the charge pump.
* IBIAS_CP sinks 10.2 uA (nominal, tt, 1.8 V, into the pump IBIAS node at 0.4 V) from the pump's IBIAS pin; EN = 0 stops it (and the branch).
* The current is (VDD - VGS)/R: it follows VDD by about 8 % per 5 % of VDD and res_high_po's spread
* (the pump's ICP code table absorbs both; a beta multiplier is the later refinement).
* Leaf bias_gen_ref (xschem/bias_gen/bias_gen_ref.sch):
*   MSW  pfet W=2 L=0.15      supply switch of the reference branch, gate ENB: 10 uA drops under 10 mV
*   RREF res_high_po_0p35 L=87.8 um (88.3 kohm at tt): 10.2 uA, so the pump gives 100 uA at code 0
*   MD   nfet W=2 L=2         reference diode, L = 2 um for matching and low channel-length modulation
*   MO   nfet W=2 L=2         1:1 output mirror into IBIAS_CP (its drain sits at 0.39 V on the pump IBIAS node)
*   MOFF nfet W=0.5 L=0.15    EN = 0 pulls the mirror gate to VSS
*   MEI/MEN inverter W=1/0.5  ENB from EN
* Supply: the reference branch, 10 uA (18 uW) from VDD; the output branch's 10 uA is drawn through the pump.
.subckt bias_gen IBIAS_CP EN VDD VSS
xref IBIAS_CP EN VDD VSS bias_gen_ref
.ends bias_gen
