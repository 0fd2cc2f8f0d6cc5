* lc_vco -- complementary cross-coupled LC VCO core without a tail source; the coil is outside, on OUTP/OUTN.
* Ports: OUTP OUTN VTUNE BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS.
* BAND: 15 = all bank switches open = highest band; frequency rises with the code.
* AMP: conductance of the arrays above and below is AMP x (1/2.2k); AMP 0 = no current, no oscillation.
* lc_vco_core: nfet_01v8_lvt W 80 L 0.3 (2 x Lmin, flicker) and pfet_01v8_lvt W 128 L 0.35 (its least L) pairs,
*   pfet bodies on SP; lvt because a 1.8 V stack of two regular-Vt devices leaves no headroom for the arrays;
*   the widths let code 63 reach 1.2 Vpp in band 0 at ss_hot.
* lc_vco_amp: 6-bit binary res_high_po arrays, 2200/2^i ohm a bit each side; pfet switches (2 um a unit,
*   inverters from AMP) above, nfet switches (1 um a unit) below; the MSB resistor is two in parallel.
* lc_vco_bank: 4-bit binary bank, unit MIM 4.02 x 4.02 (35 fF) each side with an nfet switch 16 um a unit
*   (Q about 25) and a weak pfet pull-up (0.42/1) that holds the open switch's drain at VDD; fixed MIM CF
*   13.0 x 13.0 across OUTP-OUTN sets the band centres.
* lc_vco_var: three AC-coupled cap_var_lvt slices (W 5 L 0.18, VM 3 = 9 units a side, 165 fF coupling) with
*   gates fed through 13k from a 90 uA ladder at 0.75 / 1.20 / 1.65 V (x VDD / 1.8) and wells on VTUNE: C-V
*   midpoints 0.45 V apart spread the gain over the window, centre VDD/2; the gates settle in about 5 ns.
* Sizes: the MIM caps move +-11.5 % over the cap corners and set the spread of the bands (ss_hot -4 %,
*   ff_cold +5.5 % against tt); the bank and varactor give tt about 4.50..5.20 GHz at the calibrated swing
*   so that each corner's own window reaches 4.76 and 5.00 GHz.
.subckt lc_vco OUTP OUTN VTUNE BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS
xcore OUTP OUTN SP SN VDD VSS lc_vco_core
xamp SP SN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS lc_vco_amp
xbank OUTP OUTN BAND3 BAND2 BAND1 BAND0 VDD VSS lc_vco_bank
xvar OUTP OUTN VTUNE VDD VSS lc_vco_var
.ends lc_vco
