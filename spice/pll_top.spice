* katydid-lo analog top level: the loop's blocks joined, with the coil outside the VCO cell.
* Included by the loop decks (it is not a signoff cell; its blocks are).
* The mixer load (4 x 150 fF on LO_*) belongs to the deck, as do REF, the MASH and the controls. The I/Q
* monitor sits on the LO lines as in the product; its EN, SEL and taps come from the logic, which holds EN
* low in lock: the loop decks tie them low.
*
* REF      100 MHz reference           RSTN   divider reset, low holds the MMD
* CPEN     pump enable                  VTHOLD parks VTUNE at the window centre
* P3..P0   modulus word from the MASH (modulus 16 + P)
* BAND3..0 band code, AMP5..0 amplitude code, ICP2..0 pump current code (static in a locked run)
* IQEN IQSEL IQTA5..0 IQTB5..0  the monitor's enable, reading select and taps, from the logic
* IQCLK IQCMPA IQCMPB IQCNTI IQCNTQ  the monitor's LO/16 clock, comparators and LO/64 counts, to the logic
.subckt pll_top REF RSTN CPEN VTHOLD P3 P2 P1 P0 BAND3 BAND2 BAND1 BAND0
+ AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 ICP2 ICP1 ICP0
+ FDIV VTUNE CPOUT OUTP OUTN LO_IP LO_IN LO_QP LO_QN UP DN REF_DLY FDIV_DLY TUNE_LO TUNE_HI
+ IQEN IQSEL IQTA5 IQTA4 IQTA3 IQTA2 IQTA1 IQTA0 IQTB5 IQTB4 IQTB3 IQTB2 IQTB1 IQTB0
+ IQCLK IQCMPA IQCMPB IQCNTI IQCNTQ VDD VSS
* supply sense, current by block
vsvco VDD VDD_VCO 0
vsamp VDD VDD_AMP 0
vsdiv2 VDD VDD_DIV2 0
vslobuf VDD VDD_LOBUF 0
vsmmd VDD VDD_MMD 0
vspfd VDD VDD_PFD 0
vscp VDD VDD_CP 0
vsbias VDD VDD_BIAS 0
vsiqm VDD VDD_IQM 0
* tank coil, off the drawn cells
xcoil  OUTP OUTN VSS coil
* Wiring on OUTP/OUTN (estimates, lumped to VSS; kit area and edge capacitance of sky130A.tech:
* met3 12.37 aF/um2 + 40.99 aF/um an edge, met4 8.42 aF/um2 + 36.68 aF/um an edge). The vco bench
* copies these lines.
* tank wiring, core, bank and varactor to the coil's ports: 80 um of 3 um met4 a side
cwtank_p OUTP VSS 7.9f
cwtank_n OUTN VSS 7.9f
* VCO to the divider's input: 200 um of 1 um met3 a side (a wire between blocks: it stays with the drawn
* div2, whose extracted netlist holds only the wiring inside the cell)
cwdiv_p OUTP VSS 18.9f
cwdiv_n OUTN VSS 18.9f
xvco   OUTP OUTN VTUNE BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD_VCO VSS lc_vco
* detector present and off in lock (DET_EN = 0, its clock and target held low)
xamp   OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VSS VSS VSS VSS VSS AMP_HI VDD_AMP VSS amp_reader
xdiv2  OUTP OUTN IP IN QP QN VDD_DIV2 VDD_DIV2 VSS div2
xlobuf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD VDD_LOBUF VDD_LOBUF VSS lo_buf
xmmd   CK_MMD P3 P2 P1 P0 RSTN FDIV VDD_MMD VSS mmd
xpfd   REF FDIV UP UPB DN DNB REF_DLY FDIV_DLY VDD_PFD VSS pfd
xcp    UP UPB DN DNB CPEN ICP2 ICP1 ICP0 VTHOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD_CP VSS cpump
xlf    CPOUT VTUNE VSS loop_filter
xbias  IBIAS VDD_BIAS VDD_BIAS VSS bias_gen
xiqm   LO_IP LO_IN LO_QP LO_QN IQEN IQSEL IQTA5 IQTA4 IQTA3 IQTA2 IQTA1 IQTA0 IQTB5 IQTB4 IQTB3 IQTB2 IQTB1
+ IQTB0 IQCLK IQCMPA IQCMPB IQCNTI IQCNTQ VDD_IQM VSS iq_monitor
*
* Wire loads: the long nets of a small floor plan (about 400 x 400 um: coil and VCO on one side,
* div2 and lo_buf beside them, the LO lines to the mixer's edge, the MMD, PFD, pump and filter
* across, the logic below). Capacitance to ground only, from the nominal section of the kit's
* Magic technology file $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:
*   met2 0.3 um wide: defaultareacap 17.5 aF/um2 x 0.3 + 2 x defaultperimeter 37.76 aF/um = 0.081 fF/um;
*     a neighbour 1 um away adds defaultsidewall 50 / (1 + 0.3) = 0.038 fF/um: 0.12 fF/um beside another line
*   met3 0.4 um wide: 12.37 x 0.4 + 2 x 40.99 = 0.087 fF/um; a neighbour 1 um away adds 74 / (1 + 0.4)
*     = 0.053 fF/um: 0.14 fF/um beside another line
* The VCO outputs to the divider input (OUTP, OUTN) are the tank's nets and are loaded with the oscillator.
* divider to buffers: 50 um met2, pairs side by side (0.12 fF/um); between blocks, so it stays with the drawn div2
cwip   IP      VSS 6f
cwin   IN      VSS 6f
cwqp   QP      VSS 6f
cwqn   QN      VSS 6f
* LO lines to the mixer: 150 um met3, side by side (0.14 fF/um)
cwloip LO_IP   VSS 21f
cwloin LO_IN   VSS 21f
cwloqp LO_QP   VSS 21f
cwloqn LO_QN   VSS 21f
* MMD clock, lo_buf to mmd: 100 um met2, alone (0.08 fF/um)
cwck   CK_MMD  VSS 8f
* FDIV, mmd to the pfd and the logic: 200 um met2, alone
cwfdiv FDIV    VSS 16f
* REF, from its pin to the pfd and the logic: 300 um met3, alone (0.09 fF/um)
cwref  REF     VSS 27f
* modulus word, logic to mmd: 200 um met2 bus (0.12 fF/um)
cwp3   P3      VSS 24f
cwp2   P2      VSS 24f
cwp1   P1      VSS 24f
cwp0   P0      VSS 24f
* pfd to pump: 50 um met2, side by side
cwup   UP      VSS 6f
cwupb  UPB     VSS 6f
cwdn   DN      VSS 6f
cwdnb  DNB     VSS 6f
* pump to filter: 30 um met2; filter to the VCO's varactors: 200 um met3, alone
cwcp   CPOUT   VSS 3f
cwvt   VTUNE   VSS 18f
* bias_gen to pump: 100 um met2, alone
cwib   IBIAS   VSS 8f
* REF_DLY, FDIV_DLY, TUNE_LO, TUNE_HI to the logic: 200 um met2 (REF_DLY and FDIV_DLY alone, the window
* pair side by side)
cwrd   REF_DLY VSS 16f
cwfdd  FDIV_DLY VSS 16f
cwtlo  TUNE_LO VSS 24f
cwthi  TUNE_HI VSS 24f
* monitor to the logic: 200 um met2, alone
cwiqck IQCLK   VSS 16f
cwiqca IQCMPA  VSS 16f
cwiqcb IQCMPB  VSS 16f
cwiqci IQCNTI  VSS 16f
cwiqcq IQCNTQ  VSS 16f
.ends pll_top
