* div2: CML divide-by-two for I and Q at half the VCO frequency.
* Ports: INP INN  VCO outputs (AC-coupled inside, any common mode)
*        IP IN   I outputs, the master latch's (CML, differential)
*        QP QN   Q outputs, the slave latch's, 90 degrees after I
*        EN      high runs the divider; low turns every branch off (leakage only)
*        VDD VSS
* Two CML latches in a ring: the master tracks while INP is above INN, the slave while INN is above
* INP; the slave feeds the master inverted, so each output toggles once per input period.
* Leaves (sizes and their reasons beside the devices): xschem/div2/div2_acin.sch, div2_bias.sch,
* div2_latch.sch.
.subckt div2 INP INN IP IN QP QN EN VDD VSS
* acin: AC coupling of the VCO onto the clock gates, biased at VCK
xin INP INN VCK CKP CKN VSS div2_acin
* bias: the tails' mirror gate VB and the clock gates' level VCK; EN = 0 opens both and grounds VB
xb EN VB VCK VDD VSS div2_bias
* latches: master (I) and slave (Q)
xm QN QP CKP CKN VB IP IN VDD VSS div2_latch
xs IP IN CKN CKP VB QP QN VDD VSS div2_latch
.ends div2
