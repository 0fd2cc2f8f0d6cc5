* analog top level for the loop decks, mixer load and controls in the deck
.subckt pll_top REF RSTN BIAS_EN CPEN VTHOLD P3 P2 P1 P0 BAND3 BAND2 BAND1 BAND0
+ AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN DET_CLK ICP2 ICP1 ICP0
+ FDIV VTUNE CPOUT OUTP OUTN LO_IP LO_IN LO_QP LO_QN UP DN REF_DLY FDIV_DLY TUNE_LO TUNE_HI AMP_HI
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
* tank wiring, 80 um of 3 um met4 a side, vco bench copies
cwtank_p OUTP VSS 7.9f
cwtank_n OUTN VSS 7.9f
* vco to divider, 200 um of 1 um met3 a side, kept with drawn div2
cwdiv_p OUTP VSS 18.9f
cwdiv_n OUTN VSS 18.9f
xvco   OUTP OUTN VTUNE BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD_VCO VSS lc_vco
* detector, off with DET_EN low in lock
xamp   OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN DET_CLK AMP_HI VDD_AMP VSS amp_reader
* BIAS_EN low stops div2, lo_buf and bias_gen
xdiv2  OUTP OUTN IP IN QP QN BIAS_EN VDD_DIV2 VSS div2
xlobuf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD BIAS_EN VDD_LOBUF VSS lo_buf
xmmd   CK_MMD P3 P2 P1 P0 RSTN FDIV VDD_MMD VSS mmd
xpfd   REF FDIV UP UPB DN DNB REF_DLY FDIV_DLY VDD_PFD VSS pfd
xcp    UP UPB DN DNB CPEN ICP2 ICP1 ICP0 VTHOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD_CP VSS cpump
xlf    CPOUT VTUNE VSS loop_filter
xbias  IBIAS BIAS_EN VDD_BIAS VSS bias_gen
xiqm   LO_IP LO_IN LO_QP LO_QN IQEN IQSEL IQTA5 IQTA4 IQTA3 IQTA2 IQTA1 IQTA0 IQTB5 IQTB4 IQTB3 IQTB2 IQTB1
+ IQTB0 IQCLK IQCMPA IQCMPB IQCNTI IQCNTQ VDD_IQM VSS iq_monitor
* wire loads, 400 x 400 um floor plan, sky130A.tech
* met2 0.08 fF/um alone, 0.12 paired
* met3 0.09 fF/um alone, 0.14 paired
* divider to buffers, 50 um met2 paired, kept with drawn div2
cwip   IP      VSS 6f
cwin   IN      VSS 6f
cwqp   QP      VSS 6f
cwqn   QN      VSS 6f
* lo lines, 150 um met3 paired
cwloip LO_IP   VSS 21f
cwloin LO_IN   VSS 21f
cwloqp LO_QP   VSS 21f
cwloqn LO_QN   VSS 21f
* mmd clock, 100 um met2
cwck   CK_MMD  VSS 8f
* fdiv, 200 um met2
cwfdiv FDIV    VSS 16f
* ref, 300 um met3
cwref  REF     VSS 27f
* modulus word, 200 um met2 bus
cwp3   P3      VSS 24f
cwp2   P2      VSS 24f
cwp1   P1      VSS 24f
cwp0   P0      VSS 24f
* pfd to pump, 50 um met2 paired
cwup   UP      VSS 6f
cwupb  UPB     VSS 6f
cwdn   DN      VSS 6f
cwdnb  DNB     VSS 6f
* pump to filter 30 um met2, filter to varactors 200 um met3
cwcp   CPOUT   VSS 3f
cwvt   VTUNE   VSS 18f
* bias to pump, 100 um met2
cwib   IBIAS   VSS 8f
* to the logic, 200 um met2
cwrd   REF_DLY VSS 16f
cwfdd  FDIV_DLY VSS 16f
cwtlo  TUNE_LO VSS 24f
cwthi  TUNE_HI VSS 24f
* detector and enables to the logic, 200 um met2
cwtgt2 TGT2    VSS 16f
cwtgt1 TGT1    VSS 16f
cwtgt0 TGT0    VSS 16f
cwden  DET_EN  VSS 16f
cwdclk DET_CLK VSS 16f
cwahi  AMP_HI  VSS 16f
cwben  BIAS_EN VSS 16f
* monitor to the logic, 200 um met2
cwiqck IQCLK   VSS 16f
cwiqca IQCMPA  VSS 16f
cwiqcb IQCMPB  VSS 16f
cwiqci IQCNTI  VSS 16f
cwiqcq IQCNTQ  VSS 16f
.ends pll_top
