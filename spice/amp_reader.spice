* amplitude reader, AMP_HI high above 0.9 + 0.1 x TGT Vpp
.subckt amp_reader OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN CLK AMP_HI VDD VSS
* replica bias, core at 1/16
xrep AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 DET_EN SPR SNR VDD VSS amp_reader_rep
* peak followers and reference
xdet OUTP OUTN SPR TGT2 TGT1 TGT0 DET_EN ENVS REF VDD VSS amp_reader_det
* strongarm comparator
xcmp ENVS REF CLK DET_EN AMP_HI VDD VSS amp_reader_cmp
.ends amp_reader
