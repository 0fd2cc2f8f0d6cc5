# Dividers: div2, lo_buf, mmd (schematic)

## What is built

| block | files | circuit |
|---|---|---|
| div2 | `xschem/div2/div2_latch.sch`, `div2_bias.sch`, `div2_acin.sch`, `spice/div2.spice`, `benches/div2.sp` | two CML latches (master gives I, slave Q), nfet_01v8_lvt W = 2 x 3 pairs and 3 x 4 clock switches, res_high_po_2p85 loads of 2.85 x 6.5 um (884 ohm at tt, 775 at ss 85 C with low res, 1030 at ss_hot), 8:1 mirrored nfet_01v8 tails from a 0.1 mA (VDD - Vgs)/9.2 kOhm reference, clock gates biased at VCK ~1.06 V by a 20k/36k divider, input AC-coupled through 7 x 7 um MIM (~100 fF) with ~19 kOhm bias resistors |
| lo_buf | `xschem/lo_buf/lo_buf_bias.sch`, `lo_buf_pre.sch`, `lo_buf_conv.sch`, `lo_buf_drv.sch`, `lo_buf_ckdrv.sch`, `spice/lo_buf.spice`, `benches/lo_buf.sp` | per div2 pair a limiting pre-amplifier (lvt pair W = 8, 0.43 mA tail mirrored 10:1 from an EN-gated 43 uA reference, 1.41 x 5 um res_high_po loads, 0.59 V a side), per line a converter (0.6 pF MIM, 9 kOhm feedback around an lvt-n 4.8 / p 20 inverter, then a second 4.8/20 inverter: in phase) and a one-inverter driver (p 32 / n 10) into 171 fF; CK_MMD from the LO_IN converter's output through a 0.84/1.68, 2/4 driver, identical clock-driver dummies on the other three converter outputs |
| mmd | `xschem/mmd/mmd_cell.sch`, `mmd_pbit.sch`, `mmd_ctl.sch`, `spice/mmd.spice`, `benches/mmd.sp` | four TSPC 2/3 cells in a Vaucher chain (16 + P), a 4-bit TSPC P register, its clock and the FDIV buffer |

Ports are those of `doc/blocks.md`:
`div2 INP INN IP IN QP QN EN VDD VSS`,
`lo_buf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD EN VDD VSS`,
`mmd CK P3 P2 P1 P0 RSTN FDIV VDD VSS`.

### Behaviour as built

- div2: IP/IN is the master latch (tracks while INP > INN), QP/QN the slave; Q lags I by 90 degrees.
  EN = 0 opens the reference and the VCK divider and grounds the tail gates: leakage only.
- lo_buf: LO_xx is in phase with the CML input xx (the pre-amplifier output in phase with IN feeds the
  LO_IP path: converter in phase, driver inverting; and so on). CK_MMD is in phase with IP. Each of IP, IN,
  QP, QN drives one pre-amplifier gate (DC-coupled). EN = 0 opens the reference (pre-amplifier tails off)
  and every converter's foot: LO_xx high, CK_MMD low (it was high with the first cut), 10.6 nA at tt.
- mmd, per cell: Q1 <= NOR(Q1, Q2); Q2 <= Q1.M.P (the swallow); M <= MIN.NOT(Q1).NOT(Q2).
  FO = Q1 clocks the next cell, MO = M feeds the previous cell's MIN, the last cell's MIN is VDD.
  FDIV is M of cell 0, buffered: it rises once a division cycle and stays high one CK period.
  - RSTN low: every cell state 0 (asynchronous), FDIV low; the P register loads P at every CK rise.
  - RSTN rise: the first FDIV rise is on the 15th CK rising edge after it, about 0.2 ns after that
    edge at tt (20 fF on FDIV). An RSTN edge close to a CK rise can make it the 14th or 15th.
  - Cycle n runs from FDIV rise n to rise n+1. The P register loads at each rise of M3, 9..12 CK
    periods after an FDIV rise (P = 7..10). P written within 9 CK periods after FDIV rise n
    (3.4 ns at 2.63 GHz) sets the length of cycle n+1: one cycle of pipeline, the same for every
    cycle. Cycle 1 runs on the P present at release.

## The benches: real neighbours and wire loads

The block benches no longer drive ideal sources straight into a block and load it with plain
capacitors; each block sees its real previous stage or a stated source impedance, its next stage's
own cell, and the top level's wire loads (`spice/pll_top.spice`, where their lengths and the kit's
capacitance per length are written):

| bench | source | load |
|---|---|---|
| `div2` | the VCO: 1.0 Vpp differential sine at {fin} behind 184 ohm a side (the tank's loss resistance at resonance, Q w L = 368 ohm differential) and the VCO-to-divider wire of `spice/pll_top.spice` (18.9 fF a side) | the lo_buf cell through 6 fF wires; 150 fF mixer + 21 fF LO line on each LO; 8 fF wire + 16 fF (the mmd's clock input, `ck_cin_ff` of the mmd bench) on CK_MMD |
| `lobuf` | the div2 cell, driven as in the div2 bench at 4.96 GHz, through 6 fF wires | 171 fF on each LO; the mmd cell (P = 8, running after 2 ns of reset) through 8 fF on CK_MMD |
| `mmd` | the lo_buf cell's CK_MMD through 8 fF; lo_buf's IN fed a CML-like sine (0.23 V a side about 1.55 V, div2's level and swing at tt) behind 800 ohm, IP, QP, QN held at 1.55 V, so only the I converters switch | the pfd cell's FDIV input (REF low) through the 16 fF FDIV wire |
| `bias` | - | the cpump cell's IBIAS input (pump on, UP and DN off, ICP 0, CPOUT at VDD/2) through 8 fF |

Before, div2 drove 10 fF a side, lo_buf was fed ideal sines through 800 ohm into 150 fF and 15 fF,
the mmd had an ideal full-swing CK and 20 fF on FDIV, and bias_gen drove a 0.4 V source.

## Figures (schematic; each row names its run)

Commands: `signoff sim signoff/katydid.toml BENCH --corner C --out build/out-fix-BENCH-C` with BENCH one of
div2, lobuf, mmd, bias and C one of tt, ss_hot, ff_cold; netlists from `make netlists` (schematic).

div2 (`benches/div2.sp`, load resistors 2.85 x 6.5 um):

| corner | ratio at 4.78 / 4.98 GHz | i_div2_ma | vin_vpp at the pins (4.78 / 4.98) | vout_vpp, I differential (4.78 / 4.98) |
|---|---|---|---|---|
| tt | 1.99999 / 1.99999 | 1.524 | 0.961 / 0.959 | 1.078 / 1.063 |
| ss_hot | 2.00001 / 2.00001 | 1.183 | 0.964 / 0.962 | 0.941 / 0.948 |
| ff_cold | 1.99999 / 1.99999 | 1.946 | 0.959 / 0.956 | 1.206 / 1.195 |

The row div2_toggles_1vpp (1.999..2.001) holds at every corner. The VCO's source impedance and the
input wire take about 4 % off the 1.0 Vpp at the divider's pins.

lo_buf (`benches/lo_buf.sp`, LO at 2.48 GHz, measured over LO cycles 25..35; duty and I/Q means of
eight periods):

| corner | lo_rise_ps / lo_fall_ps | lo_duty_pct | lo_iq_deg | ck_mmd_vpp | p_lobuf_mw |
|---|---|---|---|---|---|
| tt | 102.7 / 82.2 | 50.39 | 90.00 | 1.92 | 10.14 |
| ss_hot | 121.4 / 102.1 | 52.02 | 90.02 | 1.81 | 8.75 |
| ff_cold | 86.6 / 60.0 | 48.28 | 90.00 | 2.01 | 11.31 |

mmd (`benches/mmd.sp`, CK 2.48 GHz):

| corner | modulus_p7 / p8 / p9 / p10 | wrong_cycles | latency_ck / latency_ns | p_mmd_mw | ck_cin_ff |
|---|---|---|---|---|---|
| tt | 22.997 / 24.004 / 24.997 / 26.004 | 0 | 14.39 / 5.80 | 0.540 | 16.06 |
| ss_hot | 22.996 / 24.005 / 24.996 / 26.005 | 0 | 14.73 / 5.94 | 0.488 | 15.16 |
| ff_cold | 22.997 / 24.003 / 24.997 / 26.003 | 0 | 14.15 / 5.70 | 0.586 | 18.44 |

bias_gen (`benches/bias_gen.sp`, into the pump cell's IBIAS, the pump of commit c8308d7):

| corner | ibias_ua | IBIAS node (V) | bias_power_uw | mirror_ratio | ibias_vdd_pct (1.71..1.89 V) |
|---|---|---|---|---|---|
| tt | 10.12 | 0.417 | 18.8 | 0.971 | 17.8 |
| ss_hot | 8.27 | 0.446 | 14.5 | 0.974 | 17.2 |
| ff_cold | 12.58 | 0.377 | 24.6 | 0.965 | 19.2 |

The whole transistor loop with the wire loads of `spice/pll_top.spice` and the 6.5 um div2 loads
(`signoff sim signoff/katydid.toml loop --corner tt`): with the loop bench of commit eb7a619, lock_ch26_tt
met, pfd_error_ns 0.569 (0.573 before the wire loads), power_mw 16.74; with the loop bench, pump and pfd
of commit c8308d7 and later (the tree of this note's commit), pfd_error_ns 0.614, step_error_pct 4.11,
power_mw 16.72 (25 min of wall time, two runs at once).

What the new loads changed, against the first cut's figures at tt: lo_buf's power rose from 9.44 to
10.14 mW (the LO lines' 4 x 21 fF at 2.48 GHz and 1.8 V are 0.67 mW), over its 9.5 mW budget; its edges
slowed from 93 / 75 to 103 / 82 ps; duty moved from 50.9 to 50.4 %. ck_mmd_vpp and the mmd's figures
are unchanged to within 0.02 in the moduli; the latency fell from 14.74 to 14.39 CK periods because
the clock now arrives through lo_buf (a phase shift against the RSTN edge, not a slower divider).
div2's ratio and current are unchanged at the three corners with the new loads; the crossing corner
ss_rclo (ss, 1.71 V, 85 C, low res and cap) is what moved its load resistors (doc/notes/corners.md).

Design checks outside signoff, first cut (2.85 x 4.75 um div2 loads, the old ideal-source benches; own
ngspice decks on copies of the signoff run decks, schematic; one thread each; not rerun):

| check | result |
|---|---|
| div2 at ss, 1.71 V, 85 C, res/cap high, 1.0 Vpp at 4.5 / 4.78 / 4.98 / 5.3 GHz | ratio 2 at all four; i_div2 1.19 mA |
| div2 at ss, 85 C, 1.71 V, 0.6 Vpp at 4.5 and 5.3 GHz | ratio 2 (fails at 0.4 Vpp: margin about 4 dB) |
| div2 at ff, -40 C, 1.89 V, res/cap low, 1.0 Vpp at 4.5 and 5.3 GHz | ratio 2; i_div2 1.95 mA |
| div2 I/Q at tt, 4.78 GHz | 89.97 deg; output 0.93 Vpp differential |
| div2 input load, AC at the bias point, tt, 4.78..4.98 GHz | 20.1 fF per side (INP or INN to ground, the other side held) |
| mmd at ss, 1.71 V, 85 C, CK 2.63 GHz, P = 7 and P = 10 | moduli 23.000 and 25.9999 |
| div2 + lo_buf + mmd chained, 1.0 Vpp at 4.96 GHz, P = 8, 150 fF LO loads, tt | FDIV period = 24.0 LO periods; LO_IP rail to rail, duty 50.5 %; supply 7.08 mA together |
| the same chain at ss, 1.71 V, 85 C, res/cap high | FDIV period = 24.0 LO periods; LO_IP -0.01..1.73 V, duty 52.7 %; 6.24 mA |
| EN = 0 supply current, tt | div2 0.9 nA, lo_buf 7.7 nA |
| lo_buf bench deck at ss, 1.71 V, 85 C, res/cap high | duty 51.15 %, 110 / 93 ps, LO 0..1.72 V, 8.16 mW |
| lo_buf bench deck at ff, -40 C, 1.89 V, res/cap low (same circuit before the LO inputs were swapped) | duty 48.8 %, 79 / 55 ps, 10.5 mW |
| 20 ns transient, tt, one thread, 50 steps a clock period | div2 ~1.0 s, lo_buf ~2.0 s, mmd ~8.4 s (plus ~0.35 s of model loading each); the chain of all three, 50 ns at 4.96 GHz: ~49 s |

## lo_buf redesigned for quadrature under mismatch

The first cut's single-ended converters set the I/Q error at the mixer (worst 9.13 deg of 30 on the
schematic div2) and carried div2's own error 1.3..1.9 times; the redesign and each attempt are in
`doc/attempts/iq_error_mismatch.md`, the failures in `doc/design-notes.md`. Figures of the committed design
(`signoff sim signoff/katydid.toml BENCH --corner C --out build/out-lobuf/...`, schematic lo_buf):

| bench, corner | figure |
|---|---|
| iq, tt, 30 samples, schematic div2 | worst 1.80 deg (sample 19), 0 above 2.0, signed sigma 0.78, div2 0.52, share 0.51 |
| iq, tt, 30 samples, extracted div2 (main 22f541a) | worst 2.45 deg (sample 10), 3 above 2.0, signed sigma 0.94, div2 0.66, share 0.57: **not met** |
| iq, samples 0, extracted div2 | tt 0.116, ss_hot 0.0060, ff_cold 0.0013 deg (schematic div2: 0.0049 at tt) |
| lobuf, tt | rise / fall 82.7 / 77.2 ps, duty 50.61 %, I/Q 90.01 deg, CK_MMD 1.91 Vpp, 13.20 mW |
| lobuf, ss_hot | 97.9 / 96.5 ps, 51.57 %, 90.02 deg, 1.79 Vpp, 11.19 mW |
| lobuf, ff_cold | 69.7 / 55.2 ps, 48.28 %, 90.00 deg, 15.43 mW |
| mmd, tt / ss_hot / ff_cold | moduli 22.997..26.004 / 22.996..26.005 / 22.997..26.003, wrong_cycles 0, latency 14.35 / 14.67 / 14.11 CK |
| EN = 0, tt (own deck: lo_buf alone, operating point, inputs at 1.55 / 1.45 V) | 10.6 nA; LO lines 1.80 V, CK_MMD 0 V |

Power: lo_buf 13.20 mW at tt in the lobuf bench (LO at 2.48 GHz), 3.06 mW above the first cut's 10.14.
Split (debug copy of the iq bench's tt deck, LO at 2.44 GHz, the committed sizes with each group on its own
supply; 13.06 mW in all): pre-amplifiers and reference 1.71 mW, the four 8x converters 4.21 mW (the first
cut's four LO converters 1.11), the four one-stage drivers 6.50 mW (the first cut's two-stage drivers 7.88),
the clock driver and its three dummies 0.64 mW. With the
loop's other blocks as in its last run (16.76 mW with lo_buf at 10.1) the locked total would be about
19.8 mW against power_locked's 22 mW; the loop bench has not been rerun on this lo_buf here.

## Design failures met

Moved to `doc/design-notes.md`, section 'Dividers: div2, lo_buf, mmd'.

## Open items

- lo_buf is at 13.20 mW at tt (the redesign), over its 9.5 mW budget (the locked power row, 22 mW at
  tt, is the loop bench's).
- iq_error_mismatch is not met on the extracted divider (2.45 deg worst of 30): lo_buf still carries
  about 1.2..1.3 times div2's crossing error (its pre-amplifier is a soft limiter) and adds 0.5 deg of its own.
- Crossing corners (`signoff sim signoff/crossings.toml lobuf --corner C`, redesigned lo_buf): rise / fall,
  duty, lo_iq_deg, power: ss_cold 103.6 / 83.8 ps, 49.19 % (55.35 % with the first cut), 89.75 deg, 10.31 mW;
  ff_hot_lowv 81.9 / 83.8 ps, 52.19 %, 89.81 deg, 12.76 mW; ss_rclo 98.7 / 96.9 ps, 51.65 %, 89.75 deg,
  11.46 mW; ff_rchi 69.7 / 55.2 ps, 47.02 %, 89.86 deg, 14.84 mW. The bench's rising-edge I/Q reads 0.14..0.25
  deg short of 90 there (90.00..90.04 with the first cut); the iq bench was not run at these corners.
  doc/notes/corners.md still holds the first cut's row.
- div2's tails run ~0.7 mA each (1.52 mA with the bias at tt), below the 0.8 mA plan. Input margin: at ss_rclo
  0.8 Vpp divides and 0.6 Vpp does not; at ss_hot 0.6 Vpp divides.
- No layout, no mismatch run yet.
