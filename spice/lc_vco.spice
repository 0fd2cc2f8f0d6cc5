* lc_vco -- complementary cross-coupled LC VCO core without a tail source; the coil is outside, on OUTP/OUTN.
* Ports: OUTP OUTN VTUNE BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS.
* BAND: 15 = all bank switches open = highest band; frequency rises with the code.
* AMP: conductance of the arrays above and below is AMP x (1/2.2k); AMP 0 = no current, no oscillation.
* lc_vco_core: nfet_01v8_lvt W 40 L 0.3 (2 x Lmin, flicker) and pfet_01v8_lvt W 64 L 0.35 (its least L) pairs;
*   lvt because a 1.8 V stack of two regular-Vt devices leaves no headroom for the arrays.
* lc_vco_amp: 6-bit binary res_high_po arrays, 2200/2^i ohm a bit each side; pfet switches (2 um a unit,
*   inverters from AMP) above, nfet switches (1 um a unit) below; the MSB resistor is two in parallel.
* lc_vco_bank: 4-bit binary bank, unit MIM 3.98 x 3.98 (33 fF) each side with an nfet switch 16 um a unit
*   (Q about 25) and a weak pfet pull-up (0.42/1) that holds the open switch's drain at VDD; fixed MIM CF
*   15.1 x 15.1 across OUTP-OUTN sets the band centre.
* lc_vco_var: three AC-coupled cap_var_lvt slices (W 5 L 0.18, VM 3 = 9 units a side, 160 fF coupling) with
*   gates fed through 46k from a ladder at 0.75 / 1.20 / 1.65 V and wells on VTUNE: C-V midpoints 0.45 V apart
*   spread the gain over the window VTUNE 0.4..1.4 V, centre 0.9 V.
.subckt lc_vco OUTP OUTN VTUNE BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS
xcore OUTP OUTN SP SN VDD VSS lc_vco_core
xamp SP SN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS lc_vco_amp
xbank OUTP OUTN BAND3 BAND2 BAND1 BAND0 VDD VSS lc_vco_bank
xvar OUTP OUTN VTUNE VDD VSS lc_vco_var
.ends lc_vco
