* amp_reader -- amplitude detector, replica reference and clocked comparator; AMP_HI = 1 when the
* differential swing is above the target TGT[2:0] (0.9 + 0.1 x TGT Vpp; TGT 7 above any reachable swing).
* Ports: OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN CLK AMP_HI VDD VSS.
* amp_reader_det: nfet_01v8_lvt followers (8/0.15) on OUTP/OUTN hold the peak on 200 fF (ENV, 30 uA sink);
*   a 5k-200 fF low-pass makes ENVS;
*   the reference is a 1/16 replica of the core (lvt diodes) on 16x replica arrays switched by the same AMP
*   code, gives the core common mode CMR; an equal follower and 2.8k carrying 70 uA + TGT x 5 uA (+80 uA at
*   TGT 7, which starves the follower and puts REF above any envelope) make REF. 20 uA bias from 55k.
*   DET_EN = 0 opens the bias, mirror and replica: no current, the followers keep their gate load.
* amp_reader_cmp: pfet-input StrongARM (4 um pair; the inputs sit at 0.4..0.6 V), tail gated by NAND(CLK, DET_EN)
*   and DET_EN, outputs reset low while CLK is low, NOR SR latch.
*   Decides on CLK rising; AMP_HI holds through the precharge.
.subckt amp_reader OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN CLK AMP_HI VDD VSS
xdet OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN ENVS REF VDD VSS amp_reader_det
xcmp ENVS REF CLK DET_EN AMP_HI VDD VSS amp_reader_cmp
.ends amp_reader
