# Dividers: div2, lo_buf, mmd (first cut, schematic)

## What is built

| block | files | circuit |
|---|---|---|
| div2 | `xschem/div2/div2_latch.sch`, `div2_bias.sch`, `div2_acin.sch`, `spice/div2.spice`, `benches/div2.sp` | two CML latches (master gives I, slave Q), nfet_01v8_lvt W = 2 x 3 pairs and 3 x 4 clock switches, 800 ohm res_high_po_2p85 loads, 8:1 mirrored nfet_01v8 tails from a 0.1 mA (VDD - Vgs)/9.2 kOhm reference, clock gates biased at VCK ~1.06 V by a 20k/36k divider, input AC-coupled through 7 x 7 um MIM (~100 fF) with ~19 kOhm bias resistors |
| lo_buf | `xschem/lo_buf/lo_buf_conv.sch`, `lo_buf_drv.sch`, `lo_buf_ckdrv.sch`, `spice/lo_buf.spice`, `benches/lo_buf.sp` | per CML output an inverting converter (100 fF MIM, 51 kOhm feedback around an lvt-n 0.6 / p 2.5 inverter, then 0.6/2.5 and 1.2/5 inverters of the same ratio) and a driver (3/7.5 then 10/25) into 150 fF, each LO fed from the opposite CML output; CK_MMD from a second converter on IN through a 0.84/1.68, 2/4 driver; dummy converters on IP, QP, QN |
| mmd | `xschem/mmd/mmd_cell.sch`, `mmd_pbit.sch`, `mmd_ctl.sch`, `spice/mmd.spice`, `benches/mmd.sp` | four TSPC 2/3 cells in a Vaucher chain (16 + P), a 4-bit TSPC P register, its clock and the FDIV buffer |

Ports are those of `doc/blocks.md`:
`div2 INP INN IP IN QP QN EN VDD VSS`,
`lo_buf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD EN VDD VSS`,
`mmd CK P3 P2 P1 P0 RSTN FDIV VDD VSS`.

### Behaviour as built

- div2: IP/IN is the master latch (tracks while INP > INN), QP/QN the slave; Q lags I by 90 degrees.
  EN = 0 opens the reference and the VCK divider and grounds the tail gates: leakage only.
- lo_buf: LO_xx is in phase with the CML input xx (LO_IP is made from IN through an inverting
  converter, and so on). CK_MMD is in phase with IP. Each of IP, IN, QP, QN drives two converter
  inputs. EN = 0 cuts every converter's bias and holds LO_xx and CK_MMD high.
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

## Figures at tt (schematic)

| figure | value | run |
|---|---|---|
| div2 ratio, 1.0 Vpp at 4.78 GHz | 1.99998 | `signoff sim signoff/katydid.toml div2 --corner tt` (benches/div2.sp, netlist: schematic) |
| div2 ratio, 1.0 Vpp at 4.98 GHz | 2.00000 | same run |
| i_div2_ma (both latches and bias) | 1.529 mA (2.75 mW) | same run |
| lo_rise_ps / lo_fall_ps (LO_IP, 10-90 %, 150 fF) | 93.1 / 75.1 ps | `signoff sim signoff/katydid.toml lobuf --corner tt` (benches/lo_buf.sp, schematic) |
| lo_duty_pct (LO_IP at VDD/2) | 50.89 % | same run |
| lo_iq_deg (LO_QP after LO_IP) | 89.99 deg | same run |
| ck_mmd_vpp | 1.93 V (rail to rail, with ringing) | same run |
| p_lobuf_mw | 9.44 mW (5.25 mA) | same run |
| modulus_p7 / p8 / p9 / p10 | 22.997 / 24.004 / 24.997 / 26.004 | `signoff sim signoff/katydid.toml mmd --corner tt` (benches/mmd.sp, schematic) |
| wrong_cycles (32 cycles, 16 with P changed every cycle) | 0 | same run |
| latency_ck / latency_ns (RSTN rise to first FDIV rise) | 14.74 / 5.94 ns | same run |
| p_mmd_mw (CK 2.48 GHz) | 0.55 mW | same run |

Design checks outside signoff (own ngspice decks on copies of the signoff run decks, schematic; one
thread each):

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

## Design failures met

Moved to `doc/design-notes.md`, section 'Dividers: div2, lo_buf, mmd'.

## Open items

- LO edges are 93/75 ps (10-90 %) into 150 fF at tt, 110/93 ps at ss; lo_buf is at 9.44 of its
  9.5 mW budget, so faster edges need power from elsewhere.
- lo_buf's input capacitance read 1.2..1.5 fF per converter in an AC run at the bias point; not yet
  cross-checked. The div2 bench loads each output with 10 fF.
- div2's tails run ~0.69 mA each (1.53 mA with the bias), below the 0.8 mA plan; the margin at ss
  is about 4 dB of input amplitude.
- No layout, no mismatch run yet.
