# Dividers: div2, lo_buf, mmd

| block | files | circuit |
|---|---|---|
| div2 | `xschem/div2/`, `spice/div2.spice`, `benches/div2.sp` | two CML latches (master I, slave Q), nfet_01v8_lvt pairs W 2 x 3 L 0.15, clock switches 3 x 4, res_high_po loads 2.85 x 6.5 um (884 ohm at tt, 775 at ss_rclo), 8:1 mirrored tails from a 0.1 mA reference, clock gates at VCK about 1.06 V, input AC-coupled through 100 fF MIM |
| lo_buf | `xschem/lo_buf/`, `spice/lo_buf.spice`, `benches/lo_buf.sp` | per LO line an AC-coupled self-biased converter (three inverters, inverting) from the opposite CML output and a two-inverter driver into 171 fF; CK_MMD from a fourth converter on IN and a clock driver; dummy converters on IP, QP, QN |
| mmd | `xschem/mmd/`, `spice/mmd.spice`, `benches/mmd.sp` | four TSPC 2/3 cells in a Vaucher chain (16 + P), a 4-bit TSPC P register, its clock, the FDIV buffer |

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
`signoff sim signoff/katydid.toml BENCH --corner C` (schematic, loads of 2.85 x 6.5 um):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| div2 ratio at 4.78 / 4.98 GHz | 1.99999 / 1.99999 | 2.00001 / 2.00001 | 1.99999 / 1.99999 |
| div2 current (mA); I output (Vpp, 4.78 GHz) | 1.524; 1.078 | 1.183; 0.941 | 1.946; 1.206 |
| lo_buf rise / fall (ps); duty (%); I/Q (deg) | 102.7 / 82.2; 50.39; 90.00 | 121.4 / 102.1; 52.02; 90.02 | 86.6 / 60.0; 48.28; 90.00 |
| lo_buf CK_MMD (Vpp); power (mW) | 1.92; 10.14 | 1.81; 8.75 | 2.01; 11.31 |
| mmd moduli at P 7..10 | 22.997..26.004 | 22.996..26.005 | 22.997..26.003 |
| mmd latency (CK, ns); power (mW) | 14.39, 5.80; 0.540 | 14.73, 5.94; 0.488 | 14.15, 5.70; 0.586 |

mmd wrong_cycles 0 at every corner. The extracted div2 (layout of cb86c93, tt): ratio 1.99999 / 2.0, 1.547 mA,
I output 1.025 Vpp; lo_buf on it: lo_iq_deg 90.131, duty 50.607 % (`doc/notes/layout.md`). The row
div2_toggles_1vpp holds at every corner, and div2_toggles_1vpp_crossings at the four crossing corners.

## Open

- lo_buf draws 10.14 mW at tt, over its 9.5 mW line (the LO lines' 4 x 21 fF are 0.67 mW).
- iq_error_mismatch not met: lo_buf's converters carry and add I/Q error under mismatch
  (`doc/attempts/iq_error_mismatch.md`).
- lo_buf's duty at ss_cold is 55.35 % (`signoff/pending`, cross-ss_cold-lobuf).
- div2's tails run about 0.7 mA each against the 0.8 mA plan; at ss_rclo 0.8 Vpp divides, 0.6 Vpp does not.
