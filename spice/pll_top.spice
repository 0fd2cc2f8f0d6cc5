* katydid-lo analog top level: the loop's blocks joined, with the coil outside the VCO cell.
* Included by the loop decks (it is not a signoff cell; its blocks are).
* The mixer load (4 x 150 fF on LO_*) belongs to the deck, as do REF, the MASH and the controls.
*
* REF      100 MHz reference           RSTN   divider reset, low holds the MMD
* CPEN     pump enable                  VTHOLD parks VTUNE at the window centre
* P3..P0   modulus word from the MASH (modulus 16 + P)
* BAND3..0 band code, AMP5..0 amplitude code, ICP2..0 pump current code (static in a locked run)
.subckt pll_top REF RSTN CPEN VTHOLD P3 P2 P1 P0 BAND3 BAND2 BAND1 BAND0
+ AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 ICP2 ICP1 ICP0
+ FDIV VTUNE CPOUT OUTP OUTN LO_IP LO_IN LO_QP LO_QN UP DN REF_DLY TUNE_LO TUNE_HI VDD VSS
* tank coil, off the drawn cells
xcoil  OUTP OUTN VSS coil
xvco   OUTP OUTN VTUNE BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS lc_vco
* detector present and off in lock (DET_EN = 0, its clock and target held low)
xamp   OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VSS VSS VSS VSS VSS AMP_HI VDD VSS amp_reader
xdiv2  OUTP OUTN IP IN QP QN VDD VDD VSS div2
xlobuf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD VDD VDD VSS lo_buf
xmmd   CK_MMD P3 P2 P1 P0 RSTN FDIV VDD VSS mmd
xpfd   REF FDIV UP UPB DN DNB REF_DLY VDD VSS pfd
xcp    UP UPB DN DNB CPEN ICP2 ICP1 ICP0 VTHOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS cpump
xlf    CPOUT VTUNE VSS loop_filter
xbias  IBIAS VDD VDD VSS bias_gen
.ends pll_top
