# Attempts: iq_error_mismatch (I/Q error at the mixer inputs, worst of 30 fixed-seed mismatch samples <= 2.0 deg)

Figures are the iq bench's (`signoff sim signoff/katydid.toml iq --corner tt --samples 30 -j 2`, tt, the kit's
_mm models, seeds 1..30), unless a row says "debug": those are ngspice runs on copies of that bench's run decks
(same header, seed and circuit; lo_buf replaced by a variant netlist, lo_buf on its own supply for its power,
its inner nodes saved), with signoff's ngspice start-up settings, one thread a run, two at once. A variant
changes the order of the mismatch draws, so samples are compared as sets, not one by one.
"share" is the spread of (error_signed_deg - div2_signed_deg) over the samples: what the path after div2's
outputs adds. "transfer" and "own" split the share: lo_buf fed div2's nominal outputs (PWL) with div2 left in
the netlist, so the draws stay, gives lo_buf's own error; the rest, regressed on div2_signed_deg, gives the
transfer (1 means the LO carries exactly div2's crossing error).

## 0. First cut (schematic div2)
Per CML output a single-ended AC-coupled self-biased inverter (lvt n 0.6 / p 2.5), 0.6/2.5 and 1.2/5
inverters, a 3/7.5 and 10/25 driver; dummy converters on IP, QP, QN.
- 30 samples: worst 9.13 deg (sample 22), 7 of 30 above 2.0, signed sigma 2.57, div2 sigma 0.53, share 2.35.
- Stage by stage (debug, the 30 decks with the converters' nodes saved; fundamental phase of each stage's
  I and Q pair): the self-biased stage adds 1.25 deg of sigma, the next inverter 0.88, the third 0.39, the
  driver's stages 0.33 and 0.24. Each path's delay is about 280 ps; a stage's delay spread went as
  1/sqrt(WL) of its devices.
- On the extracted divider (signoff/pending, an iq bench run of that cut): worst 4.85 deg, 11 of 30 above 2.0.

## 1. Larger converters, fewer stages (debug, schematic div2, 20 samples each)
| variant | signed sigma | worst | share | power (mW, tt) |
|---|---|---|---|---|
| dummies and the CK converter removed, CK_MMD from the I converter's output | 2.22 | 4.28 | 1.80 | 9.71 |
| the same, converters 2x (C1 10x10, 0.35x22.5 feedback) | 1.76 | 3.37 | 1.32 | 10.42 |
| converters 4x | 1.47 | 2.94 | 1.00 | 11.78 |
| converters 4x, driver without its 3/7.5 stage | 1.28 | 4.20 | 0.88 | 11.12 |
| converters 8x (C1 20x20), two converter stages, one driver stage | 1.30 | 2.68 | 0.76 | 10.49 |
| the same with cross-coupled inverters (1.2/3) between Y_IP and Y_IN, Y_QP and Y_QN | 1.32 | 2.75 | 0.78 | 11.05 |

The share fell with area as expected, but the total stopped near 1.3 deg: the LO error regressed on div2's
own error with a slope of 2.0 to 2.5. Fed div2's recorded outputs (debug playback, lo_buf without mismatch,
samples 19, 18, 7, 5, 11, 20), both the first cut and the 8x variant carried 1.3 to 1.9 times div2's crossing
error to the mixer; a faster first stage (8x, 2x fanout) did not change that. An ideal differential comparator
carried 1.00 times; the same after a 60 ps RC 1.0 to 1.25 times, after 150 ps 1.1 to 1.55. div2's mismatch
gives I and Q unequal edge shapes (rising and falling errors up to 2 deg apart), and any band-limited stage
working on the single-ended CML waveform turns that shape into delay. Coupling a pair's P and N lines does
not help: the differential crossing already averages them.

## 2. A limiting CML pre-amplifier on each of div2's pairs (debug)
An ideal limiter (tanh, 0.15 V, into 1 to 2 kohm and 40 to 60 fF) before the first cut's converters carried
1.04 times; a softer one (0.3 V) 1.2, 0.45 V 1.3. A real lvt pair (W = 8, 0.43 mA tail, 1.37 kohm loads)
carried 1.2 to 1.3 times; a second pair in cascade 0.9 to 1.16 times, but added its own spread.

| variant (20 or 30 samples, schematic div2) | signed sigma | worst | own | transfer | power |
|---|---|---|---|---|---|
| one pre-amplifier, converters 8x, one driver stage (30) | 0.98 | 1.85 | 0.60 | 1.32 | 12.27 |
| two pre-amplifiers in cascade (30) | 1.07 | 3.10 | 0.76 | 1.04 | 13.10 |
| one pre-amplifier, converter foot 10 um (30) | 0.93 | 1.71 | | | 12.59 |

## 3. The committed design on the iq bench (commit f77b831)
One pre-amplifier a pair (lvt 8 um pair, 4/0.5 x 10 tail at 0.43 mA, 1.41 x 5 um loads), converters of
C1 17x17, 0.35x8 feedback, two stages of lvt n 4.8 / p 20, foot 10; one driver stage p 32 / n 10; CK_MMD
from the LO_IN converter, identical clock-driver dummies on the other three.
| run | worst | above 2.0 | signed sigma | div2 sigma | share |
|---|---|---|---|---|---|
| schematic div2, p 25 driver | 1.78 (sample 19) | 0 | 0.77 | 0.52 | 0.51 |
| schematic div2, p 32 driver | 1.80 (sample 19) | 0 | 0.78 | 0.52 | 0.51 |
| extracted div2 (main at 22f541a), p 32 driver | 2.45 (sample 10) | 3 | 0.94 | 0.66 | 0.57 |

## 4. On the extracted divider (debug, the 30 decks of the run above, 30 samples each)
| variant | worst | above 2.0 | signed sigma | div2 sigma | share |
|---|---|---|---|---|---|
| the committed sizes (generator order of the draws) | 2.01 | 1 | 0.86 | 0.65 | 0.47 |
| the same with 2.85 x 10 um loads and 8/0.5 tail units (same current) | 2.04 | 1 | 0.86 | 0.65 | 0.48 |
| two pre-amplifiers in cascade (the first at 0.22 mA, 2.7 kohm) | 2.11 | 2 | 0.96 | 0.65 | 0.60 |
| cross-coupled lvt 8 um pair (0.26 mA tail) across the pre-amplifier loads | 2.73 | 2 | 1.10 | 0.65 | 0.64 |

With the extracted divider div2's own spread is 0.65 deg and lo_buf carries about 1.2 times it (playback:
1.14..1.27 for the committed pre-amplifier, 1.08..1.20 with the cross-coupled pair, erratic 0.78..1.21 once
that pair's tail reaches 0.43 mA and it latches). What is left: a sharper first decision than one lvt pair
gives, without the second stage's own spread; none of the four variants above moved the 30-sample figure
beyond the sample-to-sample spread of the sigma itself (about 13 % for 30 samples).

## 5. Attempt 3: the divider's latch pairs (div2 M1..M4 W 3.4 x 3, L 0.25)
div2's own spread (0.66 deg on the extracted divider) was over the plan's 0.5 deg budget for it. Where it
comes from (debug: copies of the 30 decks of `signoff sim signoff/katydid.toml iq --corner tt --samples 30
-j 2` on this branch before the change, which gave main's figures; the extracted netlist's device lines
edited in the copies, the old layout's wiring capacitance kept):
| variant (extracted div2, 30 samples) | worst | above 2.0 | signed sigma | div2 sigma | share |
|---|---|---|---|---|---|
| baseline (latch pairs W 2 x 3, L 0.15) | 2.45 (sample 10) | 3 | 0.94 | 0.66 | 0.57 |
| clock switches M5, M6 W 6, L 0.3 a finger (diagnostic only: not a change the VCO can take) | 2.36 | 3 | 0.91 | 0.60 | 0.57 |
| latch pairs M1..M4 W 4, L 0.3 a finger (the same W/L, four times the area) | 1.98 | 0 | 0.79 | 0.44 | 0.61 |
| latch pairs W 3, L 0.225 (2.25 times the area) | 2.18 | 1 | 0.82 | 0.60 | 0.48 |
| latch pairs W 3.4, L 0.25 (2.8 times the area) | 2.11 | 1 | 0.79 | 0.55 | 0.48 |
So the latch pairs' Vt mismatch set most of div2's spread, the clock switches little. W 4 / L 0.3 was drawn
first (layout and extraction): 30 samples worst 1.80 deg (sample 10), 0 above 2.0, signed sigma 0.68, div2
0.43, share 0.47; but at ss_hot the divider no longer divided: `signoff sim signoff/katydid.toml div2
--corner ss_hot` found no ratio, and the iq bench at ss_hot an LO period of 569 ps for 410 (the latch ran
free at 1.75 GHz: its fourfold gate capacitance). At L 0.3 a smaller W loses the hold pair's gain (debug,
the ss_hot div2 deck at 4.98 GHz: W 3 ratio 2.06 at 4.78 GHz and no division at 4.98, W 2 decays to IP =
IN), a larger one is slower still (W 5, 6: no division). At L 0.25, W 3, 3.4 and 4 divide at ss_hot
(differential output 0.65, 0.63, 0.58 Vpp at 4.98 GHz against 0.93 before); more W at L 0.15 does not
help (W 4 / L 0.15: div2 sigma 0.72 in the debug decks of the committed layout, against 0.56 for 3.4 / 0.25
in the same decks, and 4 / 0.25 0.55). Committed: M1..M4 W 3.4, L 0.25, mult 3 (W/L as before, so the
current and the swing at tt stay); clock pair, tail, coupling and bias unchanged. layout/div2.tcl draws them
as 3 fingers of 3.4 um at L 0.25, 3.38 um apart, row 2 0.7 um higher, the tracks' lengths equalised again
(QP as QN 23.6 um, DN as DP 13.2 um).

| run (committed design, extracted div2) | figure |
|---|---|
| `signoff sim signoff/katydid.toml iq --corner tt --samples 30 -j 2` (on main 573fc48 + this change) | worst 2.14 deg (sample 17), 1 of 30 above 2.0, signed sigma 1.04, div2 sigma 0.56, share 0.58: **not met**, lower than 2.45 |
| `signoff sim signoff/katydid.toml iq --samples 0` at tt, ss_hot, ff_cold | 0.020, 0.0023, 0.041 deg (iq_error_corners met) |
| `signoff sim signoff/katydid.toml div2` at tt, ss_hot, ff_cold | ratio 2 at 4.78 and 4.98 GHz at each; 1.54, 1.19, 1.98 mA; I output 1.02 / 0.99, 0.70 / 0.63, 1.21 / 1.19 Vpp |
| `signoff sim signoff/katydid.toml lobuf --corner tt` | lo_iq_deg 89.905, duty 49.53 %, 82.5 / 77.5 ps, CK_MMD 1.91 Vpp, 13.16 mW |
| `signoff sim signoff/katydid.toml vco --corner ss_hot --out build/out-div2mm-vco` | bands_high 4.9875 GHz (met; 5.0063 before: the margin over 4.98 fell from 26 to 7.5 MHz), bands_low 4.2863, overlap 0.421, swing 1.024 V |
| `signoff run signoff/div2.toml` | SIGNOFF PASS (lock, DRC, LVS, pex, div2_drawn_toggles_1vpp at each corner, the fault div2_clock_untwisted caught) |

The worst fell from 2.45 to 2.14 deg and div2's own sigma from 0.66 to 0.56 (budget 0.5), but the signed
sigma did not fall (1.04 against 0.94): the smaller CML swing (0.63 Vpp at ss_hot, 4.98 GHz) and a new order
of the draws leave the total within the sample-to-sample spread of a 30-sample sigma. The row stays open.

Not kept. The committed attempt 3 was taken back out of the product (the latch pairs at W 2 x 3, L 0.15 and
the layout of 8c81538 again): its signed sigma over the 30 samples rose (1.04 against 0.94), so the lower
worst (2.14 against 2.45 deg) is within the spread of which sample falls where, while it cost a third of
div2's output swing at ss_hot (0.63 against 0.93 Vpp at 4.98 GHz) and two thirds of bands_high's margin at
ss_hot (7.5 against 26 MHz on the schematic divider). The row stays open with the kept design's figure,
2.45 deg worst (3 of 30 above 2.0), and attempt 3's 2.14 deg as the best measured. What is left to try: the
4 / 0.3 pairs' area (1.80 deg worst, 0 of 30 above 2.0 at tt) with a tail and load that keep them dividing at
ss_hot, which the VCO's margin at ss_hot must pay for in the clock pair's load.
