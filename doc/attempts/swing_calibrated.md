# Attempts: swing_calibrated at the crossing corners (ff, 1.71 V, 85 C and ss, 1.71 V, -40 C)

The row asks 1.0..1.4 Vpp at the calibrated code, every band, both window ends. Runs:
`signoff sim signoff/crossings.toml vco --corner C` (row swing_calibrated_crossings) and the amp bench's
vpp_th (TGT 3). On 9fa5a46's detector:

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_lowv |
|---|---|---|---|---|---|
| vpp_th (Vpp) | 1.166 | 1.173 | 1.178 | 1.266 | 1.015 |
| calibrated swing (Vpp) | 1.105..1.284 | 1.086..1.302 | 1.138..1.301 | 1.174..**1.401** | **0.978**..1.121 |

ss_cold's 1.401 is band 15 at TUNE_HI; ff_hot_lowv's 0.978 is band 10 at TUNE_LO (22c2866). The first three
columns are the CI run of 670b6b6; ff_hot_lowv's vpp_th is the working deck's (below).

## Cause

The reference is the tank's mean raised by w_v (VDD - CM) + w_s (SPR - CM) (TGT 3: 0.121, 0.194). SPR - CM,
the replica pfet's Vsg, rises with slow and cold devices together: 0.617 V at tt, 0.747 at ss_cold, 0.526 at
ff_hot_lowv (the amp bench's tanks at 1.17 Vpp). The sign-off corners pair slow with hot, where it moves
little; the crossings pair them the other way.

## 1. Tank-mean resistors of two types (not kept)

res_xhigh_po in series with res_high_po, so that the shares gain weight hot by their temperature
coefficients: vpp_th 1.199 / 1.148 / 1.258 / 1.181 / 1.115 Vpp. Not kept: ngspice applies no temperature
coefficient to the kit's res_xhigh_po body (66.38 kohm at -40, 27 and 85 C), so a ratio of two types reads
one way in simulation and another in the part.

## 2. The VDD share carries the offset (2a2403e, kept)

All res_xhigh_po: TGT steps from VDE (RT0..2 1.25M / 625k / 313k, +0.1 Vpp a step), ROF 258k, RSB 1M (the
SPR share a tenth of the offset). The threshold follows VDD and barely the transistors:

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_lowv |
|---|---|---|---|---|---|
| vpp_th (Vpp) | 1.182 | 1.135 | 1.236 | 1.182 | 1.080 |
| tgt7_margin_mv (amp bench) | 333.4 | 382.2 | 271.1 | 324.2 | 338.3 |
| calibrated swing (Vpp) | | | | 1.114..1.342 | 1.047..1.189 |

amp_hi_ok 1 at all five. The vco bench at the sign-off corners (2a2403e): swing 1.141..1.302 / 1.080..1.266 /
1.209..1.356 Vpp, f_max 5.1771 / 5.0045 / 5.3802 GHz; the tgt7 bench 321.8 / 367.7 / 263.8 mV; amperr 1 at
tt, ss_hot and ff_cold (f66af68); amp_top 0 / 1 at tt (9442542). The crossing run of f66af68 meets
swing_calibrated_crossings: 1.047..1.189 Vpp. The threshold's spread over the sign-off corners grew from
about +-0.006 to -0.047 / +0.054 Vpp, at ff_cold just past the plan's +-0.05 V; the row holds there
(1.209..1.356 Vpp).
