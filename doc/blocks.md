# Blocks, ports and file layout

The leaf blocks are the cells that `signoff/katydid.toml` lists in `[library] cells`. Each block `B` has:

- `xschem/B/*.sch`: its leaf circuits, flat xschem schematics on the kit's symbols. A leaf's subcircuit is
  named after its file and starts with the block's name (`div2_latch`). Every device carries the reason for
  its size beside it.
- `spice/B.spice`: the hand-written SPICE level, `.subckt B` with the ports below, built of its leaves.
  A block that uses kit standard cells names them on a `* kitcells: NAME ...` line (`pfd`, `iq_monitor`).
- `build/cells/B.sp`: made by `make netlists`, the netlist signoff simulates for the cell.
- `benches/B*.sp`: its block bench, a plain ngspice deck fed from `{vdd}`; signoff supplies models, corner,
  temperature and the cell netlists.

A drawn block also has `layout/B.tcl` (Magic; `make layout` writes `build/layout/B.gds`) and a configuration
`signoff/B.toml` of kind analog (DRC, LVS, extraction, its own row); its `layout` key in
`signoff/katydid.toml` makes every bench simulate the extracted netlist. Only div2 is drawn
(`doc/notes/layout.md`). `spice/pll_top.spice` joins the blocks, with the coil and the wiring capacitors; the
loop decks include it. Buses are written MSB first (`BAND3 .. BAND0`); levels are 0 and VDD.

| block | ports (in order) | job |
|---|---|---|
| coil | A B VSS | 1.2 nH differential pi model, Q 10 at 4.88 GHz, 40 fF each end to VSS |
| lc_vco | OUTP OUTN VTUNE BAND3 BAND2 BAND1 BAND0 AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 VDD VSS | complementary core, MIM bank, split varactor, res_high_po arrays above and below; coil on OUTP/OUTN outside |
| amp_reader | OUTP OUTN AMP5 AMP4 AMP3 AMP2 AMP1 AMP0 TGT2 TGT1 TGT0 DET_EN CLK AMP_HI VDD VSS | detector; reference from the tank's mean plus shares of VDD and of a replica of the core and arrays at the same AMP code; clocked comparator; off with DET_EN = 0 |
| div2 | INP INN IP IN QP QN EN VDD VSS | CML divide-by-two, I and Q at half the VCO |
| lo_buf | IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD EN VDD VSS | a limiting CML pre-amplifier on each divider pair, then per LO line an AC-coupled self-biased converter and a second stage from the opposite pre-amplifier output, and a driver into the mixer load (150 fF + 21 fF of line); CK_MMD from YIN through a clock driver, one-inverter dummies load YIP, YQP, YQN alike; EN = 0 turns the pre-amplifiers' tails off and holds the outputs high |
| mmd | CK P3 P2 P1 P0 RSTN FDIV VDD VSS | TSPC 2/3 chain, modulus 16 + P (23..26 in use); RSTN low holds it in reset |
| pfd | REF FDIV UP UPB DN DNB REF_DLY FDIV_DLY VDD VSS | tri-state PFD of kit flip-flops, delayed reset, REF_DLY and FDIV_DLY (matched delay chains) for the lock detector |
| cpump | UP UPB DN DNB EN ICP2 ICP1 ICP0 VT_HOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS | charge pump, replica amplifier, VTUNE park, window comparator |
| loop_filter | CPOUT VTUNE VSS | passive third order, kit MIM and res_high_po |
| bias_gen | IBIAS_CP EN VDD VSS | the pump's reference current from a beta multiplier on res_high_po with a start-up |
| iq_monitor | LO_IP LO_IN LO_QP LO_QN EN SEL TAPA5..TAPA0 TAPB5..TAPB0 CLK CMPA CMPB CNT_I CNT_Q VDD VSS | I/Q monitor: four XOR/XNOR paths and averagers; SEL puts T0/T1 or T2/T3 on two StrongARM comparators against 6-bit R-2R DACs (V(TAP) = VDD (148 + TAP) / 360), deciding on CLK's fall; CLK = LO_IP / 16; CNT_I, CNT_Q = LO / 64; off with EN = 0 (`doc/notes/monitor.md`) |

## The analog top (`spice/pll_top.spice`)

Its ports meet `rtl/katydid_ctrl.sv`'s; the loop decks tie the logic's side as it holds it in lock.

| ports | dir | logic port | in lock |
|---|---|---|---|
| REF | in | ref_clk | 100 MHz |
| RSTN, BIAS_EN, CPEN, VTHOLD | in | mmd_rstn, bias_en, cp_en, vt_hold | 1, 1, 1, 0 |
| P3..P0, BAND3..BAND0, AMP5..AMP0, ICP2..ICP0 | in | p, band, amp, icp | MASH word, calibrated codes |
| TGT2..TGT0, DET_EN, DET_CLK | in | tgt, det_en, det_clk | 3 (reset), 0, 0 |
| IQEN, IQSEL, IQTA5..IQTA0, IQTB5..IQTB0 | in | iq_en, iq_sel, iq_tapa, iq_tapb | 0 |
| FDIV, UP, DN, REF_DLY, FDIV_DLY, TUNE_LO, TUNE_HI, AMP_HI | out | fdiv, up, dn, ref_dly, fdiv_dly, tune_lo, tune_hi, amp_hi | |
| IQCLK, IQCMPA, IQCMPB, IQCNTI, IQCNTQ | out | iq_clk, iq_cmpa, iq_cmpb, iq_cnt_i, iq_cnt_q | still |
| LO_IP, LO_IN, LO_QP, LO_QN; VTUNE, CPOUT, OUTP, OUTN | out; probe | | |

BIAS_EN runs bias_gen, div2 and lo_buf; each logic net carries 200 um of met2 (16 fF).

## The logic

`rtl/katydid_ctrl.sv` (registers, sequencer, calibration, band search and pick by race, lock detector, MASH,
and the monitor's logic `rtl/iq_mon.sv`) drives the analog ports above: `doc/notes/logic.md`,
`doc/crossings.md`.

## Rules from the second review

- `iq` bench: `error_deg` is the size of the mean of the rising- and falling-crossing errors, per sample; the
  signed value is `error_signed_deg`, for the comparison with the monitor.
- I/Q monitor: CNT_I and CNT_Q divide by 64 (at most 38.8 MHz) and are synchronised into REF (`doc/crossings.md`,
  crossing 4).
