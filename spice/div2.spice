* ports: INP INN vco, ac-coupled inside; IP IN i, QP QN q, cml; EN high runs
* leaves and sizes: xschem/div2/, floor plan doc/notes/layout.md
.subckt div2 INP INN IP IN QP QN EN VDD VSS
* ac coupling onto the clock gates at VCK
xin INP INN VCK CKP CKN VSS div2_acin
* tail mirror VB, clock-gate bias VCK; EN low opens both
xb EN VB VCK VDD VSS div2_bias
* master latch, i
xm QN QP CKP CKN VB IP IN VDD VSS div2_latch
* slave latch, q, 90 deg after i
xs IP IN CKN CKP VB QP QN VDD VSS div2_latch
.ends div2
