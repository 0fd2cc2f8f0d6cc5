# Pump area: pfd, cpump, loop_filter, bias_gen; the loop bench

Schematic netlists.

## Blocks

- **pfd**: two `sky130_fd_sc_hd__dfrtp_1` (REF -> UP, FDIV -> DN) cleared through a nand2 and `pfd_rdly`;
  UPB, DNB complements; REF_DLY is REF through six inverters, FDIV_DLY FDIV through an identical chain (F16).
- **cpump**: Icp = 10 uA x (7 + 2 ICP), 70..210 uA for 10 uA at IBIAS; idle legs steer into a dummy node the
  replica amplifier holds at CPOUT. EN = 0: off, CPOUT high impedance, TUNE_LO = TUNE_HI = 0. VT_HOLD = 1
  (with EN): legs off, CPOUT parked at VDD/2 through 2 x 10 kohm. Window comparator: TUNE_LO below 2/9 VDD,
  TUNE_HI above 7/9 VDD, no hysteresis (TUNE_HI on an lvt load with a matched second stage).
- **loop_filter**: C1 CPOUT-VSS, R2-C2 CPOUT-VSS, R3 CPOUT-VTUNE, C3 VTUNE-VSS; cap_mim_m3_1, res_high_po_0p35.
  Sized at the highest gain measured (F5).
- **bias_gen**: beta multiplier (nfet units W/L 1/8, 1 : 4, res_high_po 72.6 kohm, start-up), about 10 uA into
  the pump's IBIAS through a W 16 / L 8 mirror; its current goes as 1/(un R^2).

## Block figures

`signoff sim signoff/katydid.toml BENCH --corner C` (pfd, cpump at bce178e, filter, bias at f9fdba1):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pfd: reset pulse (ns); ref_dly_ns = fdiv_dly_ns | 0.270; 1.448 | 0.363; 1.901 | 0.212; 1.073 |
| cpump: mismatch_pct_max over the window, codes 0 and 7 | 0.34 | 1.05 | 0.21 |
| cpump: TUNE_LO / TUNE_HI (V) | 0.390 / 1.390 | 0.369 / 1.331 | 0.410 / 1.470 |
| cpump: park (V); idle supply at code 0 (uA) | 0.878; 180.4 | 0.837; 179.3 | 0.919; 182.2 |
| filter: R2, C2, C1 | 18.00 k, 59.48 p, 3.014 p | 20.46 k, 66.75 p, 3.384 p | 15.45 k, 52.59 p, 2.664 p |
| filter: R3, C3 | 5.001 k, 1.507 p | 5.665 k, 1.692 p | 4.313 k, 1.332 p |
| bias: ibias_ua; out_ratio; over 1.71..1.89 V | 10.362; 0.986; 2.48 % | 10.957; 0.983; 2.60 % | 9.242; 0.984; 2.54 % |

Icp at codes 1..6 is 90.0..189.9 uA at VDD/2, the same to 0.1 uA at every corner.

## The pump table (F14)

`python3 model/filter_design.py --table model/pump_table.txt --n 24.03 24.8` picks, for each band, the code
with the smallest worst-case |Icp x Kvco,I / (100 uA x 60 MHz/V) - 1| over the corners (Icp at each corner's
bias, Kvco,I the band's mean gain at I over the window; both in `model/pump_table.txt`):

    icp_table = 4 4 4 4 4 4 3 3 3 3 3 3 2 2 2 2   (band 0 .. 15)

The same table is `icp_table` in `tcl/loopdecks.tcl` and `ICP_TAB_RESET` in `rtl/ctrl_regs.sv`. Icp x Kvco,I
lies within -3.0..+12.9 % (tt), -12.1..+2.0 % (ss_hot), -9.1..+5.9 % (ff_cold) of the design point. Over every
band and corner, with the corner's own filter: crossover 0.53..0.72 MHz, phase margin 55.1..58.6 deg (least
at ss_hot band 11, where R2 C2 is 1.28 times tt's), closed-loop bandwidth 0.82..1.20 MHz.

## The loop bench (`benches/loop.tcl loop`)

`signoff sim signoff/katydid.toml loop --corner C` (schematic cells, div2 extracted, the wire loads, the
monitor off): the sequencer's steps and five tuning points on the tank-only deck `benches/spur/vco.sp`; the
dividers, pump and filter; the model fitted and settled; one transistor run of the whole pll_top from that
state (ten locked cycles, REF delayed 1 ns, ten more); two model runs from the transistors' state at the step.

- pfd_error_ns: worst |DIV - REF| over the ten locked cycles; power_mw: VDD current times VDD over them.
- step_error_pct: the model started from the transistors' state at the step (the filter's three nodes, the
  divider's phase, the MASH's place in its sequence), stepped and unstepped; the largest difference between
  the transistors' VTUNE cycle means and the stepped model's over ten cycles after the step, as a share of
  the model's largest response.

Figures: `doc/datasheet.md` (CI of 670b6b6); at tt channel 26 transmit locks in band 11 at 1.024 V.
Plots: `doc/plots/loop_tt_lock.png`, `doc/plots/loop_tt_step.png`.

## Open

- bias_gen at ss_cold gives 0.81 of tt's current; no gain table at ss_cold to check Icp x Kvco,I against.
- No mismatch run of bias_gen, the UP/DN matching or the window comparators.
