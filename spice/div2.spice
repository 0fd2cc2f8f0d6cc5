* div2: CML divide-by-two for I and Q at half the VCO frequency.
* Two CML latches in a ring (master gives I, slave gives Q), AC-coupled from the VCO.
* Leaves: xschem/div2/div2_latch.sch, div2_bias.sch, div2_acin.sch.
.subckt div2 INP INN IP IN QP QN EN VDD VSS
* acin: C1/C2 7x7 um MIM (~100 fF) in series with the clock gates (~10 fF): ~90 % of the
*   VCO swing reaches the gates; R1/R2 ~19 kOhm to VCK put the high-pass near 80 MHz.
xin INP INN VCK CKP CKN VSS div2_acin
* bias: 0.1 mA from (VDD - Vgs)/10.5 kOhm into a W=2 L=0.5 diode (VB); tails mirror it x8.
*   VCK ~0.95 V from a 20k/22k divider, the clock pairs' gate level. EN=0 opens both
*   branches and grounds VB, so the block draws only leakage.
xb EN VB VCK VDD VSS div2_bias
* latches: lvt W=3 track/hold pairs, W=4 clock switches, 0.8 mA tail, 500 ohm loads
*   (0.4 V single-ended swing). Master tracks while INP is high, slave while INN is high;
*   the slave feeds the master inverted, so each output toggles once per input period.
xm QN QP CKP CKN VB IP IN VDD VSS div2_latch
xs IP IN CKN CKP VB QP QN VDD VSS div2_latch
.ends div2
