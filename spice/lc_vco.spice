* lc vco core, coil outside
.subckt lc_vco OUTP OUTN VTUNE BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS
* cross-coupled pairs
xcore OUTP OUTN SP SN VDD VSS lc_vco_core
* amplitude arrays, AMP x 1/2.2k
xamp SP SN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS lc_vco_amp
* band bank, band 15 highest
xbank OUTP OUTN BAND3 BAND2 BAND1 BAND0 VDD VSS lc_vco_bank
* varactor slices
xvar OUTP OUTN VTUNE VDD VSS lc_vco_var
.ends lc_vco
