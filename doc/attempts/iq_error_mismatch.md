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

## Analysis
Best measured 2.14 deg (attempt 3), not kept. The product keeps the first lo_buf and div2's W 2 x 3, L 0.15
pairs: 5.09 deg. What is left: a decision on IP - IN sharper than one lvt pair without a second stage's own
spread, and the 4 / 0.3 pairs' area with a tail and load that keep them dividing at ss_hot.
