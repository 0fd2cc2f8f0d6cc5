# Dividers: div2, lo_buf, mmd

| block | files | circuit |
|---|---|---|
| div2 | `xschem/div2/`, `spice/div2.spice`, `benches/div2.sp`, `layout/div2.tcl` | two CML latches (master I, slave Q), nfet_01v8_lvt latch pairs W 4 x 3 L 0.3, clock switches W 4 x 4 L 0.15, res_high_po loads 2.85 x 5.5 um, tails of 11 units from a halved reference (45 uA), clock gates at VCK about 1.28 V, input AC-coupled through 14 x 14 um MIM |
| lo_buf | `xschem/lo_buf/`, `spice/lo_buf.spice`, `benches/lo_buf.sp` | a limiting CML pre-amplifier on each divider pair (lvt W 8, 0.30 mA at tt, 1.41 x 7.1 um loads); per LO line an AC-coupled self-biased converter (C1 17 x 17, lvt n 4.8 / p 20) and a second stage (p 10 / lvt n 3.2) from the opposite pre-amplifier output, and a driver (p 20 / n 6.25) into 171 fF; CK_MMD from YIN through a clock driver, one-inverter dummies on YIP, YQP, YQN |
| mmd | `xschem/mmd/`, `spice/mmd.spice`, `benches/mmd.sp` | four TSPC 2/3 cells in a Vaucher chain (16 + P), each stage-1 clock pFET next to its output node, a 4-bit TSPC P register, its clock, the FDIV buffer |

## Behaviour

- div2: IP/IN from the master (tracks while INP > INN), Q lags I by 90 degrees. EN = 0: leakage only.
- lo_buf: LO_xx in phase with CML output xx, CK_MMD with IP. EN = 0 stops every converter's bias and holds
  LO_xx and CK_MMD high.
- mmd: per cell Q1 <= NOR(Q1, Q2); Q2 <= Q1.M.P; M <= MIN.NOT(Q1).NOT(Q2); FDIV is cell 0's M, buffered: it
  rises once a cycle and stays high one CK period. RSTN low: every cell 0, FDIV low, the P register loading at
  each CK rise. After RSTN rises the first FDIV rise is on the 15th CK rising edge (14th or 15th for an RSTN
  edge near a CK rise). The P register loads at each rise of M3, 9..12 CK periods after an FDIV rise: P
  written within 9 CK periods after FDIV rise n sets cycle n + 1. Cycle 1 runs on the P present at release.

## Benches

Each block sees its real neighbours and the wire loads: div2 from 1.0 Vpp behind 184 ohm a side into lo_buf;
lo_buf from div2 into 171 fF a line and the mmd; the mmd from lo_buf into the pfd.
`signoff sim signoff/katydid.toml BENCH --corner C`, div2 extracted from `layout/div2.tcl`:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| div2 ratio at 4.78 / 4.98 GHz (0206f3b) | 2 / 2 | 2 / 2 | 2 / 2 |
| div2 current (mA, 0206f3b); I output (Vpp, 4.78 / 4.98 GHz) | 2.104 (3.79 mW); 1.266 / 1.227 (fadcb73) | 0.838 at 4.98 GHz | 1.47 |
| lo_buf rise / fall (ps); duty (%); I/Q (deg) (ea70486) | 120.1 / 117.0; 51.91; 89.96 | 146.4 / 148.7; 55.61; 90.16 | 102.7 / 83.7; 48.82; 89.91 |
| lo_buf CK_MMD (Vpp); power (mW) (ea70486) | 1.91; 10.66 | 1.78; 8.49 | 2.00; 13.00 |
| mmd moduli at P 7..10 | 22.997..26.004 | 22.996..26.005 | 22.997..26.003 |
| mmd latency (CK, ns); power (mW) (1559e69) | 14.34, 5.78; 0.528 | 14.66, 5.91; 0.476 | 15.11, 6.09; 0.572 |

mmd wrong_cycles 0 at every corner; the crossing corners: `doc/notes/corners.md`. The row
div2_toggles_1vpp holds at every corner, and div2_toggles_1vpp_crossings at the crossing corners;
`signoff run signoff/div2.toml` is SIGNOFF PASS (0206f3b, and again after the comment rewrite).

## Open

- div2 draws 3.79 mW at tt against its 3.8 mW line (F19); lo_buf 10.66 mW against 11.5.
- lo_buf's LO duty reaches 55.6 % at ss_hot and 56.6 % at ff, 85 C, 1.71 V (`signoff/pending`,
  cross-lobuf-duty).
- The loop at ff_cold draws 22.17 mW (stretch row power_locked_corners; `signoff/pending`).
