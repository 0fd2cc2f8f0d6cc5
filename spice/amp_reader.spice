* amp_reader -- amplitude detector, reference from the tank's own common mode, and clocked comparator; AMP_HI = 1 when the
* differential swing is above the target TGT[2:0] (0.9 + 0.1 x TGT Vpp; TGT 7 above any reachable swing).
* Ports: OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN CLK AMP_HI VDD VSS.
* amp_reader_det: nfet_01v8_lvt followers (8/0.15) on OUTP/OUTN hold the peak on 200 fF (ENV, 30 uA sink);
*   a 5k-200 fF low-pass makes ENVS. The reference is the tank's own common mode as it oscillates: 20k from
*   OUTP and from OUTN average into CMT, and resistors from VDD (53k base, 202k / 101k / 50.6k for TGT0..2,
*   switched on with DET_EN) raise it by a share a of VDD - CM (a = 0.25 at TGT 3); an equal follower (30 uA)
*   gives REF. The threshold is then a share of VDD, as the follower drops and the swing are; TGT 7 pulls
*   CMT to VDD through three series pfets: REF above any envelope. 20 uA bias from 55k.
*   DET_EN = 0 opens the bias and the offset branches: no current; the followers and the 2 x 20k stay on the tank.
*   AMP5..AMP0 stay on the ports (fixed interface) and are not used inside.
* amp_reader_cmp: pfet-input StrongARM (4 um pair; the inputs sit at 0.4..0.6 V), tail gated by NAND(CLK, DET_EN)
*   and DET_EN, outputs reset low while CLK is low, NOR SR latch.
*   Decides on CLK rising; AMP_HI holds through the precharge.
.subckt amp_reader OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN CLK AMP_HI VDD VSS
xdet OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN ENVS REF VDD VSS amp_reader_det
xcmp ENVS REF CLK DET_EN AMP_HI VDD VSS amp_reader_cmp
.ends amp_reader
