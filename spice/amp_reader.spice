* amp_reader -- amplitude detector, reference from the tank's measured mean and a replica of the core and its arrays,
* and clocked comparator; AMP_HI = 1 when the differential swing is above the target TGT[2:0] (0.9 + 0.1 x TGT Vpp;
* TGT 7 above any reachable swing).
* Ports: OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN CLK AMP_HI VDD VSS.
* amp_reader_rep: the replica bias: the core at 1/16 (lvt diodes) on 16 x replicas of the top and bottom
*   res_high_po arrays (the arrays' width, 16 x their resistance, switches at 16 x their Ron), switched by the
*   same AMP code; at rest SPR and SNR sit within 20 mV of the core's SP and SN (DC check, three corners).
*   NAND(AMP, DET_EN) drives the top switches and its inverse the bottom ones: no current when DET_EN = 0.
* amp_reader_det: nfet_01v8_lvt followers (8/0.15) on OUTP/OUTN hold the peak on 200 fF (ENV, 30 uA sink);
*   a 5k-200 fF low-pass makes ENVS. The reference is the tank's own mean as it oscillates (2 x 100k from OUTP
*   and OUTN into CMT) raised by two shares: of VDD - CM (282k from VDD) and of SPR - CM (1.13M base, 626k /
*   313k / 156k for TGT0..2, all from SPR); an equal follower (30 uA) gives REF. The VDD share alone moved the
*   threshold with VDD (-5 % at ss_hot, +5 % at ff_cold); the replica's share alone moved it the other way
*   (+7 % / -4.5 %): the replica's top drop follows the core's current, and SPR - CM grows where the devices are
*   slow. About half of each holds the threshold (amp bench). TGT 7 pulls CMT to VDD through three series pfets:
*   REF above any envelope. 20 uA bias from 55k.
*   DET_EN = 0 opens the bias, the VDD share and the replica: no current; the followers and the 2 x 100k stay on
*   the tank.
* amp_reader_cmp: pfet-input StrongARM (4 um pair; the inputs sit at 0.4..0.6 V), tail gated by NAND(CLK, DET_EN)
*   and DET_EN, outputs reset low while CLK is low, NOR SR latch.
*   Decides on CLK rising; AMP_HI holds through the precharge.
.subckt amp_reader OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN CLK AMP_HI VDD VSS
xrep AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 DET_EN SPR SNR VDD VSS amp_reader_rep
xdet OUTP OUTN SPR TGT2 TGT1 TGT0 DET_EN ENVS REF VDD VSS amp_reader_det
xcmp ENVS REF CLK DET_EN AMP_HI VDD VSS amp_reader_cmp
.ends amp_reader
