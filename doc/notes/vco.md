# Oscillator: coil, lc_vco, amp_reader

Schematic netlists (`build/cells/{coil,lc_vco,amp_reader}.sp`); the vco bench loads the tank with the
extracted div2.

## Blocks

- **coil**: 1.2 nH with 3.68 ohm in series (Q 10 at 4.88 GHz), 40 fF each end.
- **lc_vco** (`xschem/lc_vco/`): core nfet_01v8_lvt W 80 L 0.3 and pfet_01v8_lvt W 128 L 0.35, pfet bodies on
  SP; 6-bit binary res_high_po arrays above and below (2200/2^i ohm a bit); 4-bit MIM bank, unit 4.02 x 4.02 um
  (35 fF) a side behind 16 um switches, closed when the BAND bit is 0; fixed CF 13.0 x 13.0 um (13.32 before the quad merge); three
  AC-coupled cap_var_lvt slices (W 5 L 0.18 VM 3, 165 fF) fed through 13k from a 90 uA ladder at 0.75 / 1.20 /
  1.65 V (scaled with VDD), wells on VTUNE.
- **amp_reader** (`xschem/amp_reader/`): followers on OUTP/OUTN into a low-pass (ENVS); the reference is the
  tank's mean raised by a share of VDD - CM and a share of SPR - CM (SPR: the top node of a 1/16 replica of
  the core on replicas of both arrays at the same AMP code), TGT0..2 setting the second; the two shares move
  the threshold opposite ways over the corners and half of each cancels both to 1 %. TGT 7 pulls the
  reference to VDD. pfet-input StrongARM, NOR latch: AMP_HI = 1 above the target. DET_EN = 0: no current.
- **wiring** (`spice/pll_top.spice`): 7.9 fF a side on the tank, 18.9 fF a side to the divider.

## The vco bench (`benches/vco.tcl`)

`signoff sim signoff/katydid.toml vco --corner C --out build/out-vco-C` (`VCO_BENCH_JOBS=1`: one run at a time). Each measurement is
a short transient from its own operating point (codes, TGT, DET_EN, VTUNE as sources, a 2 mA kick), at the
corner's VDD and window (2/9..7/9 VDD); two ngspice runs a corner, `alter` between transients. Per band:

- **t7**: AMP 63, TGT 7, one clock at 7.7 ns; must read 0 (tgt7_margin_mv).
- **search**: the first code that reads AMP_HI = 1, as the logic's binary search finds it (monotonic in the
  code): the binary search for bands 0 and 8, then a walk from the band before's code until code reads 0 and
  code + 1 reads 1 (40..47 trials a corner, not 96; the same codes, b5fe1a1). One comparator clock a trial, at the first pause (3.7 .. 16.7 ns)
  where ENVS is 2 mV above REF, or REF is above ENVS by more than ENVS was seen to rise after that time at
  ss_hot (g0: 55, 25, 10, 5, 3, 2 mV at 5.7, 7.7 .. 15.7 ns), or by 2 mV more than three times its fall over
  the last nanosecond; else at 17.7 ns.
- **window**: the calibrated code, DET_EN 0, at TUNE_LO, the centre and TUNE_HI; push_mhz is the centre's f
  less f at AMP_START (44).
- **f runs**: the rectified swing pulls the varactor gates off their taps for about 20 ns; the run puts that
  charge back (0.24 pF a volt) at 2.0, 2.8 and 3.6 ns and reads f over 10 cycles from 4.1 ns: within
  -0.12..+0.27 MHz of f after 40..55 ns (f_set_error_mhz). Trap, at most 3.9973 ps a step.

## Figures

Rows, CI of c8e02e4 (schematic, div2 extracted): f_min 4.4946 / 4.2966 / 4.7277 GHz, f_max 5.1771 / 5.0045 /
5.3802 GHz, least overlap 0.554 / 0.423 / 0.558, swing 1.141..1.302 / 1.080..1.266 / 1.209..1.356 Vpp at tt /
ss_hot / ff_cold. Plot: `doc/plots/vco_tuning.png` (the CI of 670b6b6, before the reference of 2a2403e).

The bench also prints codes, gains, band steps, push, tgt7 margins and currents (its command.log).

tt band table of the transient bench (d81d4d3, schematic div2): band, f (GHz) at VTUNE 0.40, 0.65, 0.90,
1.15, 1.40 V, Vpp at TUNE_LO and TUNE_HI, calibrated code. `tb/vco_fit.py` reads it; the three corners' tables
of that run give `model/pump_table.txt` its gains.

```
#  0 4.4994 4.5167 4.5372 4.5568 4.5767 | 1.137 1.227 | 22
#  1 4.5321 4.5506 4.5714 4.5924 4.6115 | 1.109 1.202 | 21
#  2 4.5652 4.5840 4.6041 4.6243 4.6458 | 1.137 1.231 | 21
#  3 4.5998 4.6189 4.6404 4.6609 4.6827 | 1.109 1.205 | 20
#  4 4.6339 4.6533 4.6751 4.6959 4.7181 | 1.137 1.235 | 20
#  5 4.6696 4.6904 4.7125 4.7337 4.7562 | 1.108 1.209 | 19
#  6 4.7048 4.7248 4.7483 4.7710 4.7939 | 1.138 1.239 | 19
#  7 4.7427 4.7653 4.7881 4.8112 4.8356 | 1.106 1.212 | 18
#  8 4.7813 4.8019 4.8263 4.8485 4.8721 | 1.137 1.244 | 18
#  9 4.8204 4.8438 4.8674 4.8924 4.9164 | 1.103 1.213 | 17
# 10 4.8603 4.8816 4.9068 4.9322 4.9566 | 1.135 1.247 | 17
# 11 4.9020 4.9249 4.9505 4.9764 5.0025 | 1.099 1.215 | 16
# 12 4.9432 4.9665 4.9925 5.0176 5.0454 | 1.134 1.251 | 16
# 13 4.9875 5.0125 5.0378 5.0659 5.0942 | 1.101 1.223 | 15
# 14 5.0302 5.0556 5.0826 5.1099 5.1374 | 1.137 1.259 | 15
# 15 5.0774 5.1033 5.1322 5.1613 5.1881 | 1.096 1.225 | 14
```

## amp bench (`benches/amp_reader.sp`)

TGT 3 threshold at band 7 on running VCOs (AMP 8..63), TGT 7 at band 15 and AMP 63, the detector's supply on
and off. `signoff sim signoff/katydid.toml amp --corner C` at 2a2403e:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vpp_th (TGT 3, Vpp) | 1.1821 | 1.1347 | 1.2361 |
| vpp_63_b15 (Vpp) | 2.514 | 2.072 | 2.970 |
| tgt7_margin_mv | 333.4 | 382.2 | 271.1 |
| i_on_ua / i_off_ua | 136.4 / 0.129 | 111.5 / 0.122 | 168.8 / 0.139 |

amp_hi_ok 1 at every corner (amp bench at 2a2403e). At the crossing corners ss_cold and ff_hot_lowv: vpp_th
1.1815 and 1.0802, i_off_ua 0.099 and 0.389.

## Open

- Overlap 0.423 at ss_hot: the row's 0.3334 holds, the plan's 0.5 aim does not.
- f_set_error_mhz +0.27 at ss_hot: the charge a volt is tt's.
- Quarter-window gain 122.3 MHz/V at ff_cold (40f5918), 2 % over the 120 MHz/V line.
- Threshold spread over the sign-off corners -0.047 / +0.054 Vpp about tt (2a2403e), at ff_cold just past the
  plan's +-0.05 V; the calibrated swing holds 1.0..1.4 Vpp at all five corners run.
