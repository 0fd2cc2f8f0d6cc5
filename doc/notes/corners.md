# Crossing corners

The specification's ranges allow corners its three do not visit. `signoff/crossings.toml` (kind models, the
same library and spice settings as `signoff/katydid.toml`) holds five:

| corner | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | nominal |
| ff_hot_lowv | ff | 1.71 V | 85 C | nominal |
| ss_rclo | ss | 1.71 V | 85 C | low |
| ff_rchi | ff | 1.89 V | -40 C | high |
| ff_hot_highv | ff | 1.89 V | 85 C | nominal |

Each block's shortest bench ran at each (div2 extracted):

    signoff sim signoff/crossings.toml BENCH --corner C --out build/out-cross-C-BENCH

BENCH in div2 lobuf mmd pfd cpump filter bias amp coil. The vco bench is too long for this pass; by
hand at ss_cold (2a2403e) the calibrated swing is 1.114..1.342 Vpp. `make test` runs
the configuration's rows beside katydid's: div2 and `benches/cpump_window.sp` at every crossing corner, the
mmd's moduli at ff_hot_highv and the calibrated swing (vco bench) at ff_hot_lowv. The loop bench is there
with no row, for `signoff sim` at a crossing corner.

## Results

| bench | ss_cold | ff_hot_lowv | ss_rclo | ff_rchi | ff_hot_highv |
|---|---|---|---|---|---|
| div2: ratio, mA (the quad merge's divider, 7a46466) | 2, 1.92 | 2, 1.86 | 2, 2.04 | 2, 2.09 | 2, 2.24 (d7eb25c) |
| lobuf: rise / fall ps, duty %, I/Q deg, mW (ea70486) | 170.7 / 141.8, 50.56, 90.04, 7.74 | 119.9 / 127.2, **56.61**, 90.01, 10.46 | 150.3 / 151.8, **56.37**, 89.94, 8.70 | 102.6 / 83.8, 47.74, 90.03, 12.58 | |
| mmd: moduli P 7..10, wrong_cycles (1559e69) | 22.996..26.005, 0 | 22.997..26.004, 0 | 22.996..26.005, 0 | 22.997..26.004, 0 | 22.998..26.003, 0 |
| pfd: min pulse ns, ref_dly_ns | 0.356, 1.675 | 0.254, 1.526 | 0.363, 1.901 | 0.212, 1.073 | |
| cpump_window: tune_lo_v / tune_hi_v | 0.3775 / 1.3275 | 0.3774 / 1.3275 | 0.3775 / 1.3275 | 0.4175 / 1.4675 | 0.4126 / 1.4675 |
| cpump: UP/DN mismatch % | 0.42 | 0.80 | 1.08 | 0.24 | |

tune_hi_frac (row window_hi_trips_crossings, 0.765..0.790): 0.7763 / 0.7763 / 0.7763 / 0.7765 / 0.7765.

- **div2 at ss_rclo**: the first cut decayed (ratio 1.027) with 2.85 x 4.75 um loads. Row
  div2_toggles_1vpp_crossings, met by the divider of the quad merge (7a46466).
- **mmd at ff_hot_highv**: divided by P alone (d7eb25c); mended (1559e69). The loop there (`signoff sim
  signoff/crossings.toml loop`, 67522f5): band 15, 0.582 ns, step 4.37 %, 23.40 mW.
- **cpump at ss_cold**: TUNE_HI never rose; mended (bce178e). Row window_hi_trips_crossings.
- **lobuf**: duty over 55 % at the hot low-supply corners (`signoff/pending`).
- **bias at ss_cold**: the beta multiplier gives 8.353 uA, 0.81 of tt, IBIAS at 0.277 V, out_ratio 0.977
  (`signoff/pending`).
- **amp** (2a2403e): vpp_th 1.1815 Vpp at ss_cold, 1.0802 at ff_hot_lowv (1.2663 and 1.015 before, with
  the replica share); amp_hi_ok 1, tgt7_margin_mv 324.2 and 338.3.
- **vco**: calibrated swing 1.047..1.189 Vpp at ff_hot_lowv (row swing_calibrated_crossings, crossing run of
  f66af68), 1.114..1.342 at ss_cold (2a2403e, by hand); 0.978 and 1.401 before 2a2403e (22c2866).
- pfd: REF_DLY 1.07..1.90 ns, inside the lock detector's window.

Cost: `doc/notes/cost.md`; the loop 55 core-minutes at ff_hot_highv.
