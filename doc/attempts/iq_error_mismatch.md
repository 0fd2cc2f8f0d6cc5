# Attempts: iq_error_mismatch (worst of 30 fixed-seed mismatch samples <= 2.0 deg at the mixer)

iq bench, `signoff sim signoff/katydid.toml iq --corner tt --samples 30 -j 2`; "debug" runs are copies of its
decks with a variant netlist. "share": the spread of error_signed_deg - div2_signed_deg, what lo_buf adds.

## Baseline: the first lo_buf (the product)
Schematic div2: worst 9.13 deg, 7 of 30 above 2.0, signed sigma 2.57, div2 0.53. Extracted div2: worst 5.09
deg (sample 1), 12 of 30 above 2.0 (CI of adf7286). The converter stages add 1.25, 0.88, 0.39 deg of sigma
(debug), delay spread going as 1/sqrt(WL).

## 1. Larger converters, fewer stages (debug, schematic div2, 20 samples)
Converters 2x, 4x, 8x, one driver stage: signed sigma 2.22 -> 1.28..1.32, worst 2.68 at best (8x, two
converter stages, one driver). The total stopped near 1.3 deg: fed div2's recorded outputs, lo_buf carried
1.3..1.9 times div2's error; a band-limited single-ended stage turns div2's unequal edge shapes into delay.

## 2. A limiting CML pre-amplifier on each div2 pair (f77b831, not kept)
An ideal limiter carries 1.04 times; one lvt pair (W 8, 0.43 mA, 1.41 x 5 um loads) 1.2..1.3. The committed
design (pre-amplifier, converters 8x in two stages, one driver p 32 / n 10): schematic div2 worst 1.80 deg,
0 above 2.0, sigma 0.78; extracted div2 (22f541a) worst 2.45 deg, 3 above 2.0, sigma 0.94, div2 0.66, share
0.57; 13.2 mW against 10.1. Debug variants (wider loads, two pre-amplifiers, a cross-coupled pair): 2.01..2.73,
inside a 30-sample sigma's 13 % spread. Taken back: the loop bench at ff_cold ran past its time-out with it.

## 3. div2's latch pairs (W 3.4 x 3, L 0.25; not kept)
div2's own spread (0.66 deg extracted) is over its 0.5 budget; debug: the latch pairs' Vt mismatch sets most
of it (W 4 / L 0.3: div2 0.44, worst 1.98). W 4 / L 0.3 drawn: worst 1.80, 0 above 2.0, but no division at
ss_hot (the latch rang at 1.75 GHz). W 3.4 / L 0.25 drawn: worst 2.14 deg (sample 17), 1 of 30 above 2.0,
signed sigma 1.04, div2 0.56; iq_error_corners, div2 and `signoff/div2.toml` met; div2's swing at ss_hot,
4.98 GHz, 0.63 against 0.93 Vpp; bands_high at ss_hot 7.5 MHz over 4.98 GHz against 26. Taken back: the
signed sigma rose (1.04 against 0.94), so 2.14 against 2.45 is within the sample spread, at a third of the
swing.

## 4. The clock pair, a slower latch and the pre-amplifier at 11.5 mW (0206f3b, 2b326f8: kept)
Debug (30 seeds at tt, f77b831's lo_buf, schematic div2 with extracted wire loads): with the mismatch taken
off one group at a time, div2's sigma stayed 0.60..0.62 without it on the latch pairs, loads or tail, and fell
to 0.15 without it on the clock switches M5/M6: the switches' offset moves the instant a latch starts
tracking by Vos over the clock's slope at its gates. Sizes (worst / div2 sigma / Vpp at ss_hot, 4.98 GHz):
4/0.3 pairs with 7x7 coupling caps 1.91 / 0.55 / 0.74; 10x10 1.65 / 0.44 / 0.77; 14x14 1.52 / 0.38 / 0.78;
4.8/0.25 2.23 / 0.65; 6/0.2 2.41 / 0.69; W 6 switches 1.54 / 0.36 / 0.90. Committed: pairs W 4 / L 0.3 x 3,
switches W 4 x 4, tail 11 units of a halved reference, loads 2.85 x 5.5, coupling caps 14 x 14, VCK about
1.28 V; lo_buf's pre-amplifier at 0.30 mA a pair, converters' second stage 12/2.88, drivers 20/6.25; the
tank's CF 13.0 um for div2's added pull. Runs, extracted div2:

| run | figure |
|---|---|
| iq, 30 samples, tt (0206f3b) | worst **1.762 deg** (sample 8), 0 of 30 above 2.0; signed sigma 0.629, div2 sigma 0.339 |
| iq, no mismatch (0206f3b) | 0.178 / 0.300 / 0.118 deg at tt / ss_hot / ff_cold |
| div2 (0206f3b) | ratio 2 everywhere; 3.79 mW at tt; 0.838 Vpp at ss_hot, 4.98 GHz; 1.47 Vpp at ff_cold |
| `signoff run signoff/div2.toml` (0206f3b) | SIGNOFF PASS |
| lobuf (0206f3b) | 10.66 / 8.56 / 13.01 mW; duty 47.9 % at tt |
| vco (2b326f8) | bands_high 5.0045 GHz at ss_hot (24.5 MHz spare); bands_low 4.7328 GHz at ff_cold |
| loop (2b326f8) | 0.5726 / 0.5623 / 0.5796 ns; 18.39 / 15.13 / 22.17 mW; step 1.56 / 3.24 / 4.39 % |

## Analysis
Met at 1.762 deg (attempts 1..3: 2.45 kept, 2.14 and 1.80 not kept). The cost: 14x14 coupling caps, 1 mW
more in div2 (3.79 of its 3.8 mW), CF trimmed, and 22.17 mW locked at ff_cold (over the stretch row's 22).
