# Crossing corners (outside CI)

The specification's ranges (1.71..1.89 V, -40..85 C, the kit's device and res/cap corners) allow corners
that its three (tt; ss_hot: ss, 1.71 V, 85 C, res and cap high; ff_cold: ff, 1.89 V, -40 C, res and cap
low) do not visit. `signoff/crossings.toml` (kind models, kit sky130, no locked include; the same
`[library]` and `[spice]` as `signoff/katydid.toml`) holds four:

| corner | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | nominal |
| ff_hot_lowv | ff | 1.71 V | 85 C | nominal |
| ss_rclo | ss | 1.71 V | 85 C | low |
| ff_rchi | ff | 1.89 V | -40 C | high |

Each block's shortest bench ran once at each, on the schematic netlists of `make netlists`:

    signoff validate signoff/crossings.toml
    signoff sim signoff/crossings.toml BENCH --corner C --out build/out-cross-C-BENCH

for BENCH in div2 lobuf mmd pfd cpump filter bias amp coil and C in ss_cold ff_hot_lowv ss_rclo ff_rchi
(one out folder a bench, since each `signoff sim` empties its out folder). The amp, coil and loop_filter cells
are unchanged since commit eb7a619; pfd, cpump and bias ran again on the pfd and pump of commit
c8308d7 (FDIV_DLY port, ICP 70..210 uA), and cpump once more on the mended window comparator
(commit bce178e, out folders build/out-cp-x-C); the divider cells are those of this note's commit. The vco bench is left out: it is
too long for this pass (a transient of every band at each corner). At most two ngspice runs at once.

## Results

Figures as the benches print them (units in the names). "fails" marks a bench that printed no figure
or a figure that shows the block not doing its job.

| bench (owner) | ss_cold | ff_hot_lowv | ss_rclo | ff_rchi |
|---|---|---|---|---|
| div2: ratio 4.78 / 4.98 GHz, i_div2_ma | 1.99999 / 1.99999, 1.27 | 1.99999 / 1.99999, 1.41 | 1.99997 / 1.99997, 1.34 (after the mend; 1.027 / 1.027 before: fails) | 1.99999 / 1.99999, 1.57 |
| lobuf: rise / fall ps, duty %, I/Q deg, p_lobuf_mw | 127.6 / 87.4, 55.35, 90.00, 8.10 | 101.0 / 88.2, 51.84, 90.01, 9.52 | 121.1 / 102.1, 51.73, 90.00, 8.65 | 86.6 / 59.9, 48.47, 90.04, 11.29 |
| mmd: moduli P 7 / 8 / 9 / 10, wrong_cycles, p_mmd_mw | 22.996 / 24.006 / 24.996 / 26.005, 0, 0.456 | 22.997 / 24.003 / 24.997 / 26.004, 0, 0.504 | 22.996 / 24.005 / 24.996 / 26.005, 0, 0.488 | 22.997 / 24.003 / 24.997 / 26.003, 0, 0.587 |
| bias: ibias_ua, IBIAS node V, mirror_ratio | 9.10, 0.250, 0.938 | 9.14, 0.465, 0.974 | 10.41, 0.437, 0.970 | 9.83, 0.385, 0.968 |
| pfd: updn_diff_ns at -2 / 0 / +2 ns, min_pulse_ns, ref_dly_ns = fdiv_dly_ns | -2.031 / -0.001 / 2.035, 0.356, 1.675 | -2.025 / -0.001 / 2.029, 0.254, 1.526 | -2.030 / -0.001 / 2.034, 0.363, 1.901 | -2.022 / -0.001 / 2.024, 0.212, 1.073 |
| cpump: i_up / i_dn code 0 and code 7 uA, mismatch_pct_max, tune_lo_v / tune_hi_v | 69.93 / 69.93, 209.7 / 209.7, 0.42, 0.369 / 1.331 (after the mend; 0.369 / none before: fails) | 69.99 / 69.95, 209.8 / 209.8, 0.80, 0.369 / 1.331 | 69.94 / 69.95, 209.7 / 209.7, 1.08, 0.369 / 1.331 | 69.97 / 69.99, 209.9 / 210.0, 0.24, 0.410 / 1.470 (1.490 before) |
| filter: r2_kohm, c2_pf, fz_khz, fp3_mhz | 16.94, 59.48, 158.0, 22.3 | 19.22, 59.48, 139.2, 19.9 | 15.34, 52.59, 197.3, 28.0 | 20.60, 66.75, 115.7, 16.4 |
| amp: vpp_below / vpp_above, amp_hi_below / amp_hi_above | 0.367 / 0.871, 0 / 0: fails | 0.573 / 1.103, 0 / 1 | 0.556 / 1.120, 0 / 1 | 0.962 / 1.666, 0 / 1 |
| coil: q_488, l_nh | 9.9985, 1.2 | 9.9985, 1.2 | 9.9985, 1.2 | 9.9985, 1.2 |

## What failed, and what was done

- **div2 at ss_rclo** (dividers, mended): the divider decayed to IP = IN (ratio 1.027, output swing 1 uV).
  The 2.85 x 4.75 um loads are 600 ohm there (684 at tt, 796 at ss_hot). The loads are now 2.85 x 6.5 um
  (775 ohm there, 884 at tt); the ratio holds at all seven corners, and the case is the row
  `div2_toggles_1vpp_crossings` of `signoff/crossings.toml`. Margin at ss_rclo: 0.8 Vpp divides, 0.6 Vpp
  does not (own decks on copies of the run decks).
- **lobuf at ss_cold** (dividers, listed): duty 55.35 % at the LO, the rest of the block works (rail to rail,
  I/Q 90.01 deg). The converter's output is at 51.8 % there (a debug run on the same deck); the driver's
  first stage, svt devices at p/n 2.5, adds the rest. No limit binds duty (the I/Q rows take the mean of
  rising- and falling-edge errors). A driver first stage of the converter's devices and ratio (lvt n 1.8 /
  p 7.5) gave 41.6..46.5 % over tt, ss_hot, ff_cold and ss_cold: not kept (doc/design-notes.md).
- **bias at ss_cold** (dividers, listed): the pump holds its IBIAS node at 0.250 V, and bias_gen's 1:1
  mirror then gives 0.938 of its reference (0.965..0.974 elsewhere): 6 % under, within what the pump's ICP
  table is meant to absorb, but 3 % worse than at the other corners. The beta multiplier of commit f9fdba1
  (doc/notes/pump.md) gives 8.353 uA there, 0.81 of tt's, into the node at 0.277 V with out_ratio 0.977.
- **cpump at ss_cold** (pump, mended): the window comparator's TUNE_HI threshold was not found in the
  sweep (`the measure vt_hi found nothing`): TUNE_HI never rose at ss, -40 C. Its nfet pair had svt pfet
  loads that need 1.26 V of |VGS| there, so the diode node sat 10 mV above the tail and the mirror never
  outran the threshold side (doc/design-notes.md). The loads are now lvt, a matched second stage replaces
  the first inverter, and the taps' supply switch is 5 times wider: TUNE_LO / TUNE_HI trip within 3 mV of
  2/9 / 7/9 VDD at all seven corners, and the case is the row `window_hi_trips_crossings` of
  `signoff/crossings.toml` on its own short bench (`benches/cpump_window.sp`). The currents were untouched
  (UP/DN within 0.42 % there). With the pump of commit eb7a619 the UP/DN mismatch reached 8.86 % at ss_rclo;
  the pump of c8308d7 holds 1.08 % there.
- **amp at ss_cold** (oscillator, for its owner): the AMP 36 oscillator reaches only 0.871 Vpp, below the
  1.2 Vpp target, so amp_hi_above reads 0 and the bench's premise (one tank above the target) fails; the
  comparator's decision itself is consistent with the swing.
- pfd: works at all four; REF_DLY spreads from 1.07 ns (ff_rchi) to 1.90 ns (ss_rclo) against about 1.5 ns
  at tt, which the lock detector's window must allow.

## Cost

Core time of one pass at the four corners (from `/usr/bin/time` of each `signoff sim`): div2 16 s, bias 6 s,
coil 3 s, filter 3 s, lobuf 50 s, amp 112 s, cpump 401 s, pfd 370 s, mmd 656 s (cpump and pfd: the second
pass): about 27 core-minutes,
14 minutes of wall time at two runs at once. The mended cpump bench (commit bce178e): ss_cold 94 s,
ff_hot_lowv 75 s, ss_rclo 87 s, ff_rchi 127 s of user time (384 s for the four).

The rows need only short benches. `div2_toggles_1vpp_crossings` needs the div2 bench: 16 s of core time for
the four corners (eight runs of about 2 s of simulation each). `window_hi_trips_crossings` is not on the
cpump bench (about 400 s of core time for the four, over the budget of about 2 core-minutes for a row) but on
`benches/cpump_window.sp`: one pump, two 5 mV sweeps about the window's ends, 37 s of core time for the four corners (`signoff sim signoff/crossings.toml cpump_window --corner C
--out build/out-cp-w-C`, commit ac6c8ac's bench on bce178e's pump: 11, 5, 6 and 15 s at ss_cold, ff_hot_lowv, ss_rclo,
ff_rchi). On the pump before the mend the same bench at ss_cold stops on `the measure vt_hi found nothing`
(a copy of commit 003d471 with this bench and row).
The cpump bench sweeps in 20 mV steps, so its thresholds above are read to about 10 mV; the window bench's
5 mV steps give these (the row's figure is tune_hi_frac, TUNE_HI's threshold over VDD, within 0.765..0.790):

| corner | tune_lo_v | tune_hi_v | tune_lo_frac | tune_hi_frac |
|---|---|---|---|---|
| ss_cold | 0.3775 | 1.3275 | 0.2208 | 0.7763 |
| ff_hot_lowv | 0.3774 | 1.3275 | 0.2207 | 0.7763 |
| ss_rclo | 0.3775 | 1.3275 | 0.2208 | 0.7763 |
| ff_rchi | 0.4175 | 1.4675 | 0.2209 | 0.7765 |
