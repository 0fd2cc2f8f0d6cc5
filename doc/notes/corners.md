# Crossing corners (outside CI)

The specification's ranges allow corners its three do not visit. `signoff/crossings.toml` (kind models, the
same library and spice settings as `signoff/katydid.toml`) holds four:

| corner | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | nominal |
| ff_hot_lowv | ff | 1.71 V | 85 C | nominal |
| ss_rclo | ss | 1.71 V | 85 C | low |
| ff_rchi | ff | 1.89 V | -40 C | high |

Each block's shortest bench ran once at each, schematic netlists:

    signoff sim signoff/crossings.toml BENCH --corner C --out build/out-cross-C-BENCH

BENCH in div2 lobuf mmd pfd cpump filter bias amp coil. The vco bench is too long for this pass. `make test`
runs the two rows of `signoff/crossings.toml` (div2 and `benches/cpump_window.sp`, about 1 core-minute).

## Results

| bench | ss_cold | ff_hot_lowv | ss_rclo | ff_rchi |
|---|---|---|---|---|
| div2: ratio 4.78 / 4.98 GHz, mA | 1.99999, 1.27 | 1.99999, 1.41 | 1.99997, 1.34 | 1.99999, 1.57 |
| lobuf: rise / fall ps, duty %, I/Q deg, mW | 127.6 / 87.4, **55.35**, 90.00, 8.10 | 101.0 / 88.2, 51.84, 90.01, 9.52 | 121.1 / 102.1, 51.73, 90.00, 8.65 | 86.6 / 59.9, 48.47, 90.04, 11.29 |
| mmd: moduli P 7..10, wrong_cycles | 22.996..26.005, 0 | 22.997..26.004, 0 | 22.996..26.005, 0 | 22.997..26.003, 0 |
| pfd: min pulse ns, ref_dly_ns | 0.356, 1.675 | 0.254, 1.526 | 0.363, 1.901 | 0.212, 1.073 |
| cpump_window: tune_lo_v / tune_hi_v | 0.3775 / 1.3275 | 0.3774 / 1.3275 | 0.3775 / 1.3275 | 0.4175 / 1.4675 |
| cpump: UP/DN mismatch % | 0.42 | 0.80 | 1.08 | 0.24 |

tune_hi_frac (row window_hi_trips_crossings, 0.765..0.790): 0.7763 / 0.7763 / 0.7763 / 0.7765.

- **div2 at ss_rclo**: decayed to IP = IN (ratio 1.027) with 2.85 x 4.75 um loads; mended with 2.85 x 6.5 um.
  Row div2_toggles_1vpp_crossings (extracted div2 of cb86c93).
- **cpump at ss_cold**: TUNE_HI never rose; mended (bce178e). Row window_hi_trips_crossings.
- **lobuf at ss_cold**: duty 55.35 %; no row binds duty (`signoff/pending`).
- **bias at ss_cold**: the beta multiplier gives 8.353 uA, 0.81 of tt, IBIAS at 0.277 V, out_ratio 0.977
  (`signoff/pending`).
- **amp at ss_cold** (204d241): vpp_th 1.2663 Vpp, 0.10 V above tt; amp_hi_ok 1, tgt7_margin_mv 327.2
  (`signoff/pending`).
- pfd: REF_DLY spans 1.07..1.90 ns against 1.5 at tt, inside the lock detector's window. filter and coil:
  nothing to note.

Cost of one pass at the four corners: about 27 core-minutes (mmd 656 s, cpump 401 s, pfd 370 s of it).
