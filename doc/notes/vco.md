# Oscillator area: coil, lc_vco, amp_reader

Figures below are schematic figures (netlists `build/cells/{coil,lc_vco,amp_reader,div2}.sp` from the xschem
leaves), each with the command and corner that made it.

## Blocks as built

- **coil** (`xschem/coil/coil_pi.sch`): L 1.2 nH A-B in series with 3.68 ohm (Q 10 at 4.88 GHz), 40 fF from
  each end to VSS.
- **lc_vco** (`xschem/lc_vco/`):
  - `lc_vco_core`: cross-coupled nfet_01v8_lvt W 80 L 0.3 and pfet_01v8_lvt W 128 L 0.35, pfet bodies on SP.
  - `lc_vco_amp`: 6-bit binary res_high_po arrays (2200/2^i ohm a bit, each side), pfet switches above,
    nfet switches below; AMP 0 = no current.
  - `lc_vco_bank`: 4-bit binary MIM bank, unit 4.02 x 4.02 um (35 fF) a side, nfet switch 16 um a unit,
    weak pfet pull-up 0.42/1 a unit; switch closed when the BAND bit is 0 (frequency rises with BAND);
    fixed MIM CF 13.32 x 13.32 um across the tank.
  - `lc_vco_var`: three AC-coupled cap_var_lvt slices (W 5 L 0.18 VM 3, 165 fF coupling), gates fed through
    13k from a 90 uA ladder at 0.75 / 1.20 / 1.65 V (scaled with VDD), wells on VTUNE.
- **amp_reader** (`xschem/amp_reader/`):
  - `amp_reader_rep` (the replica bias): the core at 1/16, nfet_01v8_lvt W 10 L 0.3 and pfet_01v8_lvt W 16
    L 0.35 (the two pairs' widths / 16, both diodes, pfet body on SPR), on 16 x replicas of the top and bottom
    arrays switched by the same AMP code: res_high_po of the arrays' width 1.41 um at 16 x their resistance
    (same sheet, corner and temperature slope), switches of 0.42 um units at 16 x the arrays' unit Ron (L 0.6
    top, L 1.1 bottom, so that at rest SPR and SNR sit within 20 mV of the core's SP and SN at every code). NAND(AMP_i,
    DET_EN) drives each top switch and its inverse each bottom switch: no current with DET_EN = 0.
  - `amp_reader_det`: lvt followers 8/0.15 on OUTP/OUTN into 200 fF (30 uA sink), 5k-200 fF low-pass to
    ENVS. Reference: 2 x 100k (xhigh_po) from OUTP and OUTN average the tank's own mean into CMT; CMT is
    raised by a share of VDD - CM (282k from VDD) and a share of SPR - CM (1.13M base and 626k / 313k / 156k
    switched by TGT0..2, all from the replica's SPR), all xhigh_po, so that only ratios count; an equal
    follower (30 uA) gives REF. TGT 7 pulls CMT to VDD through three series pfets (W 10).
    DET_EN = 0 opens the bias, the VDD share and the replica (amp bench: i_off_ua).
  - `amp_reader_cmp`: pfet-input StrongARM clocked by NAND(CLK, DET_EN), NOR SR latch; AMP_HI = 1 when the
    swing is above the target.
  - Why two shares: the comparator trips where the envelope's rise over the mean, less the follower's extra
    drop at the peak, equals the offset CMT - CM, so the threshold is an absolute voltage. A share of VDD - CM
    alone moved it with VDD (-4.9 % at ss_hot, +5.2 % at ff_cold); a share of SPR - CM alone (the core pfet's
    source-gate drop and the replica's top drop, larger where the devices are slow) moved it the other way
    (+7.1 %, -4.5 %). About half of the offset current from each cancels both to within 1 %. The mean itself
    is measured on the tank: the first cut's static replica of the core read the common mode 45 mV off at
    ff_cold because the tank's mean moves with the swing; here the replica only sets how far above the
    measured mean the reference sits, and the swing-dependent mean does not enter.
- **wiring** (`spice/pll_top.spice`, lines `cwtank_*`, `cwdiv_*`): 7.9 fF a side for the tank wiring (80 um of
  3 um met4) and 18.9 fF a side from the VCO to the divider (200 um of 1 um met3), from the kit's area and
  edge capacitance in sky130A.tech. The vco bench copies these lines and loads the tank with div2 (EN high).

## The vco bench (benches/vco.tcl)

Short transients, each from its own operating point (the codes, TGT, DET_EN and VTUNE as DC sources, then
a 2 mA differential kick), at the corner's own VDD and window (TUNE_LO = 2/9 VDD, TUNE_HI = 7/9 VDD). Two
ngspice runs side by side hold them all (bands 0..7 with the settling check, bands 8..15; sources set by
`alter` between transients; `VCO_BENCH_JOBS=1` runs the two one after the other). Per band, VTUNE at the
window centre unless named:

- **t7**: AMP 63, TGT 7, DET_EN 1; the comparator, clocked once at 7.7 ns, must read 0; REF - ENVS over
  4.7..7.7 ns is tgt7_margin_mv.
- **start**: AMP_START (44), TGT 3, DET_EN 1, no clock: an f run (below).
- **search**: the logic's amplitude search on the transistor detector and comparator, one transient a
  trial, the decisions taken in the run's control script between transients, in the logic's order and
  with its rule: code = 0; for bit 32 .. 1 try code | bit and keep the bit when AMP_HI = 0; then code + 1
  (63 with AMP_ERR if all six read 0). As the logic does, a trial clocks the comparator once: the
  transient pauses 50 ps before each possible clock (3.7, 4.7, 5.7, 6.7 .. 16.7 ns) and the clock is set at
  the first where REF - ENVS over the 0.5 ns before is settled enough, otherwise at 17.7 ns; the decision is
  the comparator's reading 0.9 ns after the clock, and the trial ends there. Settled enough: ENVS above REF
  by 2 mV (from the operating point the margin only falls: a 1 stands from 3.7 ns on); or, from 5.7 ns on,
  REF above ENVS by more than ENVS was seen to rise after that time at ss_hot (g0: 55, 25, 10, 5, 3, 2 mV at
  5.7, 7.7 .. 15.7 ns, their geometric mean between); or, from 6.7 ns on, by more than 2 mV after three
  times its fall over the last nanosecond (the fall decays by about 0.66 a nanosecond, so what is left
  of it is under twice the last).
- **check**: code + 1 from its own operating point is the run of the trial at that code (the trial of the
  lowest bit left 0, which read 1; 63 when all six read 0), so its reading is that trial's; a check that
  reads 0 sets AMP_ERR. (The bench before ran it once more, clocked from 9.7 ns: it read as its trial in
  every band at every corner.)
- **window**: the calibrated code, TGT 3, DET_EN 0, no clock: an f run at the window centre, TUNE_LO and
  TUNE_HI. push_mhz is the centre's f less the start's (both settled).

**f runs** read a settled f. From the operating point the swing rectifies on the varactor slices and pulls
their gates (YP1..3, YN1..3) below the ladder's taps (VB1..VB3), which they regain through 13k in about
20 ns: f reads 0.4..1.1 MHz high 10 ns after the start. An f run pauses at 1.95, 2.75 and 3.55 ns, takes
each slice's mean (YP + YN)/2 over the 0.8 ns before against its tap's operating point, and puts that
charge (0.24 pF a volt) onto both gates in a 40 ps current pulse at 2.0, 2.8 and 3.6 ns; f (20 cycles)
and Vpp are read from 4.1 ns, to 9.1 ns (21 rising crossings at 4.28 GHz). The first setting takes out all but about 5 mV, the next two the
rest (table below). The settling check of each run (band 7 at AMP_START, DET_EN 0, centre) prints
settle_10_55_pct (f at 10 ns against f after 55 ns with the gates left alone) and f_set_error_mhz (the f
run's f against the latter).

Integration: trap, at most 3.9973 ps a step and at most a fiftieth of a cycle in the f runs (the start from
the t7 run's f x 1.1, the centre from the start's x 1.12, the window's ends from the centre's x 1.03); a
figure from fewer than 50 steps a cycle ends the bench. Every stop of every transient is set once before
the first (ngspice ignores a stop set before the time where the last run ended); each transient resumes
through the stops it does not use. The bench includes `build/cells/div2.sp`, and says so, only when div2
is not among its cells (in `signoff/katydid.toml` it is, extracted). The transient bench (one 265 ns
transient a band, the search in d_cosim with 20 ns steps) is at commit d81d4d3; the short-run bench with
10 ns reads, five VTUNE points and a separate check run at 40f5918.

### Settled f against f after 40 ns

f over 20 cycles at the calibrated code, DET_EN 0, band 0 at tt (code 22): the bench's f run (1806e19,
`signoff sim signoff/katydid.toml vco --corner tt`) against transients from the operating point with the
gates' charge left alone (checking decks, not kept), read from 10 ns (as the bench of 40f5918) and from
35 ns (TUNE_LO) or 40 ns:

| VTUNE | charge left alone, from 35..40 ns (GHz) | left alone, from 10 ns | the bench's f run |
|---|---|---|---|
| TUNE_LO | 4.48820 | +0.60 MHz | +0.06 MHz |
| centre | 4.52674 | +0.76 MHz | +0.16 MHz |
| TUNE_HI | 4.56630 | +0.38 MHz | +0.13 MHz |

Its settling check (band 7 at AMP_START, centre) read f_set_error_mhz +0.10 at tt against +0.78 MHz for
f from 10 ns (settle_10_55_pct 0.0168). The same deck with two settings (2.5, 3.5 ns, f from 4.0 ns) read
-0.12..+0.22 MHz; one setting after each VTUNE step inside one transient read -0.26..+0.54 MHz (design notes).

### The bench of 40f5918 against the transient bench

From the operating point f settles as the varactor gate ladder takes up the swing's rectified share
(VB1..VB3 rise by about 15 mV, about 7 ns). Band 1 at code 21, tt, DET_EN 0, a 35 ns run from the
operating point (checking decks, not kept), f over 20 cycles from t:

| VTUNE | 5 ns | 10 ns | 15 ns | 30 ns | transient bench | short-run bench (10 ns) |
|---|---|---|---|---|---|---|
| TUNE_LO (GHz) | 4.52224 | 4.52164 | 4.52131 | 4.52105 | 4.52141 | 4.52163 |
| TUNE_HI (GHz) | 4.60259 | 4.60185 | 4.60159 | 4.60147 | 4.60056 | 4.60185 |

The transient bench's figures at a band of each corner, from its own band deck (d81d4d3's
`benches/vco.tcl`, with f computed in ngspice instead of from two six-digit crossing times, whose 1 ps
rounding at 200 ns moved f by up to 1.2 MHz; checking decks, not kept), against the short-run bench's
runs below:

| corner, band: bench (run) | code | f at TUNE_LO | f at the centre | f at TUNE_HI (GHz) | Vpp at TUNE_LO, TUNE_HI |
|---|---|---|---|---|---|
| tt, 1: transient (d81d4d3) | 21 | 4.52141 | 4.55965 | 4.60056 | 1.107, 1.200 |
| tt, 1: short runs (40f5918) | 21 | 4.52163 | 4.56142 | 4.60185 | 1.107, 1.202 |
| ss_hot, 15: transient (d81d4d3) | 22 | 4.89920 | 4.94548 | 4.98965 | 1.037, 1.203 |
| ss_hot, 15: short runs (40f5918) | 22 | 4.90018 | 4.94814 | 4.99153 | 1.038, 1.207 |
| ff_cold, 0: transient (d81d4d3) | 13 | 4.72311 | 4.76304 | 4.80896 | 1.251, 1.310 |
| ff_cold, 0: short runs (40f5918) | 13 | 4.72321 | 4.76431 | 4.80988 | 1.251, 1.310 |

The search's decisions agree trial by trial in these bands (REF - ENVS before the transient bench's clock,
its reading; the short-run trial's reading and its clock):

| corner, band | transient bench: code, REF - ENVS (mV), reading | short runs: code:reading@clock (ns) |
|---|---|---|
| tt, 1 | 32 -84.1 1; 16 +53.1 0; 24 -27.6 1; 20 +10.2 0; 22 -9.4 1; 21 +0.31 1; check 21 +0.30 1 | 32:1@5.7 16:0@5.7 24:1@7.7 20:0@9.7 22:1@9.7 21:1@17.7; check 21:1@17.7 |
| ss_hot, 15 | 32 -69.9 1; 16 +53.2 0; 24 -19.7 1; 20 +14.5 0; 22 -3.1 1; 21 +5.6 0; check 22 -3.1 1 | 32:1@5.7 16:0@5.7 24:1@7.7 20:0@7.7 22:1@13.7 21:0@9.7; check 22:1@13.7 |
| ff_cold, 0 | 32 -191 1; 16 -53.6 1; 8 +80.2 0; 12 +3.6 0; 14 -28.1 1; 13 -12.8 1; check 13 -12.8 1 | 32:1@5.7 16:1@5.7 8:0@5.7 12:0@13.7 14:1@5.7 13:1@7.7; check 13:1@9.7 |

Two bands calibrate right at the comparator's threshold: REF - ENVS at code 21 of band 1 (tt) is +0.31 mV
before the transient bench's clock and reads 1 there; from the operating point it settles at +0.0..0.6 mV
and reads 1 when clocked once (the short-run bench) but 0 when clocked every 2 ns (design notes). From
the operating point the detector builds up slowest at ss_hot: at code 46 of band 0 REF - ENVS is +32 mV at
5.2 ns, -8.5 at 9.2, -15.9 at 13.2 and -17.5 mV after 20 ns; the early-clock bounds g0 come from this run.

f depends on the run's history by up to 0.8 MHz, beyond its settling. Band 15 at ss_hot, code 22, DET_EN 0,
window centre (checking decks, not kept):

| run | 5 ns | 10 ns | 20 ns | 40 ns | 100 ns |
|---|---|---|---|---|---|
| from the operating point (GHz) | 4.94902 | 4.94802 | 4.94719 | 4.94693 | 4.94682 |
| after 20 ns at AMP 63 (time after the code step) | | 4.94519 | | 4.94592 (30 ns) | 4.94609 |

The transient bench read 4.94548 there (its code 63 at the start, AMP_START and the search's larger codes
before the window). The short-run bench reads f 10 ns after its start, 0.4..1.1 MHz above the settled
value from the operating point; at the band edges it reads 0.1..1.9 MHz above the transient bench (table
above), which is not "well under a MHz" but is within the two benches' own settling and the history's
0.8 MHz; the least margin of a row's edge is 11.5 MHz (bands_high at ss_hot, 4.9915 against 4.98 GHz).

## Figures of the bench (extracted divider)

`VCO_BENCH_JOBS=1 signoff sim signoff/katydid.toml vco --corner CORNER` at 1806e19 (one ngspice run at a time,
two corners side by side on a machine other runs held at a load of 7..16; tt at f6d27b0, whose f window was
0.2 ns shorter, printed the same f and codes, Vpp within 1 mV); against the bench of 40f5918 (f read from 10 ns, five VTUNE points, a check
run; table of that bench's figures in its commit):

| figure | tt | ss_hot | ff_cold | 40f5918 (tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| f_min_ghz | 4.4883 | 4.2875 | 4.7230 | 4.4888 / 4.2882 / 4.7232 |
| f_max_ghz | 5.1747 | 4.9914 | 5.3761 | 5.1748 / 4.9915 / 5.3763 |
| overlap | 0.557..0.599 | 0.436..0.466 | 0.575..0.662 | 0.555.. / 0.431.. / 0.575.. |
| vpp | 1.094..1.259 | 1.022..1.210 | 1.171..1.329 | 1.095..1.26 / 1.025..1.211 / 1.171..1.33 |
| band_cal_code | 14..22 | 22..42 | 10..13 | 14..22 / 22..42 / 10..13 |
| kvco_max_mhz_per_v | 111.9 | 102.9 | 116.5 | 113 / 104.9 / 122.3 (quarter window) |
| kvco_min_mhz_per_v | 77.3 | 63.9 | 78.3 | 77.1 / 61.3 / 74.1 (quarter window) |
| kvco_band_mean_mhz_per_v | 78.2..111.2 | 65.8..97.0 | 82.5..111.1 |  |
| band_step_mhz | 32.9..49.4 | 34.1..50.7 | 31.2..47.2 | 32.9..49.5 / 34.1..50.7 / 31.2..47.2 |
| vpp_amp_start_min | 1.871 | 1.147 | 2.454 | 1.874 / 1.15 / 2.455 |
| push_mhz | 79.42..206.66 | 2.69..87.35 | 218.79..352.52 | 79.41..206.26 / 2.67..86.47 / 218.6..352.55 |
| det_shift_mhz | -2.17..-1.27 | -2.68..-1.45 | -1.36..-1.11 | -1.41..-1.18 / -1.66..-1.37 / -1.3..-0.87 (16 bands, early window) |
| amp_err_bands | 0 | 0 | 0 | 0 / 0 / 0 |
| tgt7_hi_bands | 0 | 0 | 0 | 0 / 0 / 0 |
| tgt7_margin_mv | 271.0 | 340.7 | 191.3 | 271 / 340.8 / 191.3 |
| idd_ma | 1.614 | 1.785 | 1.476 | 1.615 / 1.789 / 1.476 |
| settle_10_55_pct | 0.0168 | 0.0189 | 0.0095 | 0.0142 / 0.0191 / 0.0072 (10 against 105 ns) |
| f_set_error_mhz | 0.100 | 0.270 | -0.120 |  |

det_shift_mhz is now settled and read in bands 0, 7 and 15 (the bench of 40f5918 took it over the early
window in every band, where both runs were still settling); push_mhz is the settled centre at the code less
the settled start. f_min and f_max moved by -0.7..-0.1 MHz: settled f, not f 10 ns after the start.

The calibrated codes are the transient bench's in every band at every corner (tt 22 21 21 20 20 19 19 18 18 17 17 16 16 15 15 14; ss_hot 42 41 39 38 36 35 34 32 31 30 28 27 26 24 23 22;
ff_cold 13 12 12 12 12 12 11 11 11 11 11 10 10 10 10 10; its tables below), and every check read 1 (amp_err_bands 0).

### tt: band table (1806e19)

```
# vco bench at VDD 1.80 V: window 0.400..1.400 V, AMP_START 44, TGT 3, short runs from the operating point
# band | f (GHz) at VTUNE lo c hi | Vpp at lo c hi | code | f, Vpp at AMP_START | idd (mA) | DET on shift (MHz)
#  0 | 4.4883 4.5269 4.5664 | 1.133 1.173 1.226 | 22 | 4.4475 1.871 | 1.853 | -1.27
#  1 | 4.5211 4.5608 4.6016 | 1.106 1.147 1.201 | 21 | 4.4749 1.891 | 1.787 | -
#  2 | 4.5534 4.5937 4.6349 | 1.133 1.175 1.229 | 21 | 4.5028 1.910 | 1.797 | -
#  3 | 4.5877 4.6294 4.6718 | 1.106 1.148 1.204 | 20 | 4.5311 1.930 | 1.732 | -
#  4 | 4.6215 4.6638 4.7065 | 1.134 1.177 1.234 | 20 | 4.5598 1.950 | 1.740 | -
#  5 | 4.6575 4.7011 4.7452 | 1.105 1.149 1.208 | 19 | 4.5892 1.970 | 1.674 | -
#  6 | 4.6927 4.7370 4.7815 | 1.135 1.180 1.239 | 19 | 4.6190 1.990 | 1.682 | -
#  7 | 4.7306 4.7764 4.8224 | 1.104 1.150 1.211 | 18 | 4.6494 2.011 | 1.614 | -1.87
#  8 | 4.7675 4.8141 4.8603 | 1.135 1.181 1.243 | 18 | 4.6802 2.031 | 1.623 | -
#  9 | 4.8074 4.8556 4.9036 | 1.100 1.149 1.212 | 17 | 4.7116 2.052 | 1.552 | -
# 10 | 4.8462 4.8951 4.9433 | 1.132 1.182 1.246 | 17 | 4.7436 2.074 | 1.560 | -
# 11 | 4.8883 4.9389 4.9892 | 1.097 1.148 1.215 | 16 | 4.7762 2.095 | 1.488 | -
# 12 | 4.9291 4.9803 5.0308 | 1.131 1.182 1.250 | 16 | 4.8094 2.117 | 1.498 | -
# 13 | 4.9734 5.0265 5.0792 | 1.099 1.152 1.222 | 15 | 4.8432 2.139 | 1.431 | -
# 14 | 5.0163 5.0700 5.1227 | 1.134 1.188 1.259 | 15 | 4.8776 2.162 | 1.438 | -
# 15 | 5.0635 5.1194 5.1747 | 1.094 1.151 1.225 | 14 | 4.9127 2.184 | 1.364 | -2.17
# band | search trials (code:AMP_HI@clock ns) | check | TGT 7 margin (mV)
#  0 | 32:1@4.7 16:0@5.7 24:1@6.7 20:0@7.7 22:1@9.7 21:0@9.7 | 22:1@9.7 | 336.6
#  1 | 32:1@3.7 16:0@5.7 24:1@5.7 20:0@8.7 22:1@7.7 21:1@17.7 | 21:1@17.7 | 332.7
#  2 | 32:1@3.7 16:0@5.7 24:1@5.7 20:0@9.7 22:1@6.7 21:1@9.7 | 21:1@9.7 | 328.8
#  3 | 32:1@3.7 16:0@5.7 24:1@5.7 20:1@17.7 18:0@6.7 19:0@8.7 | 20:1@17.7 | 324.8
#  4 | 32:1@3.7 16:0@5.7 24:1@4.7 20:1@8.7 18:0@7.7 19:0@9.7 | 20:1@8.7 | 320.7
#  5 | 32:1@3.7 16:0@6.7 24:1@4.7 20:1@7.7 18:0@7.7 19:1@17.7 | 19:1@17.7 | 316.6
#  6 | 32:1@3.7 16:0@6.7 24:1@4.7 20:1@6.7 18:0@9.7 19:1@8.7 | 19:1@8.7 | 312.4
#  7 | 32:1@3.7 16:0@6.7 24:1@4.7 20:1@6.7 18:1@17.7 17:0@7.7 | 18:1@17.7 | 308.1
#  8 | 32:1@3.7 16:0@6.7 24:1@4.7 20:1@5.7 18:1@8.7 17:0@9.7 | 18:1@8.7 | 303.8
#  9 | 32:1@3.7 16:0@7.7 24:1@4.7 20:1@5.7 18:1@7.7 17:1@17.7 | 17:1@17.7 | 299.4
# 10 | 32:1@3.7 16:0@9.7 24:1@3.7 20:1@4.7 18:1@6.7 17:1@8.7 | 17:1@8.7 | 294.9
# 11 | 32:1@3.7 16:1@17.7 8:0@5.7 12:0@5.7 14:0@6.7 15:0@7.7 | 16:1@17.7 | 290.3
# 12 | 32:1@3.7 16:1@8.7 8:0@5.7 12:0@5.7 14:0@6.7 15:0@9.7 | 16:1@8.7 | 285.6
# 13 | 32:1@3.7 16:1@6.7 8:0@5.7 12:0@5.7 14:0@7.7 15:1@17.7 | 15:1@17.7 | 280.9
# 14 | 32:1@3.7 16:1@6.7 8:0@5.7 12:0@6.7 14:0@9.7 15:1@7.7 | 15:1@7.7 | 276.0
# 15 | 32:1@3.7 16:1@5.7 8:0@5.7 12:0@6.7 14:1@17.7 13:0@7.7 | 14:1@17.7 | 271.0
```

### ss_hot: band table (1806e19)

```
# vco bench at VDD 1.71 V: window 0.380..1.330 V, AMP_START 44, TGT 3, short runs from the operating point
# band | f (GHz) at VTUNE lo c hi | Vpp at lo c hi | code | f, Vpp at AMP_START | idd (mA) | DET on shift (MHz)
#  0 | 4.2875 4.3196 4.3500 | 1.049 1.097 1.159 | 42 | 4.3170 1.147 | 2.090 | -1.45
#  1 | 4.3208 4.3537 4.3847 | 1.061 1.110 1.173 | 41 | 4.3501 1.186 | 2.068 | -
#  2 | 4.3556 4.3893 4.4212 | 1.044 1.094 1.159 | 39 | 4.3837 1.225 | 2.002 | -
#  3 | 4.3906 4.4252 4.4577 | 1.056 1.108 1.174 | 38 | 4.4179 1.266 | 1.978 | -
#  4 | 4.4272 4.4627 4.4963 | 1.038 1.091 1.160 | 36 | 4.4525 1.306 | 1.911 | -
#  5 | 4.4641 4.5006 4.5347 | 1.050 1.104 1.175 | 35 | 4.4876 1.346 | 1.885 | -
#  6 | 4.5021 4.5394 4.5741 | 1.062 1.118 1.189 | 34 | 4.5230 1.386 | 1.858 | -
#  7 | 4.5417 4.5803 4.6161 | 1.040 1.097 1.172 | 32 | 4.5588 1.426 | 1.785 | -1.85
#  8 | 4.5816 4.6212 4.6577 | 1.052 1.111 1.187 | 31 | 4.5949 1.466 | 1.759 | -
#  9 | 4.6227 4.6634 4.7004 | 1.063 1.124 1.202 | 30 | 4.6316 1.506 | 1.728 | -
# 10 | 4.6660 4.7081 4.7465 | 1.036 1.099 1.180 | 28 | 4.6687 1.545 | 1.650 | -
# 11 | 4.7095 4.7528 4.7919 | 1.046 1.111 1.195 | 27 | 4.7061 1.585 | 1.618 | -
# 12 | 4.7544 4.7989 4.8387 | 1.057 1.124 1.210 | 26 | 4.7440 1.624 | 1.584 | -
# 13 | 4.8019 4.8482 4.8896 | 1.022 1.092 1.182 | 24 | 4.7824 1.664 | 1.498 | -
# 14 | 4.8499 4.8975 4.9399 | 1.026 1.099 1.191 | 23 | 4.8214 1.704 | 1.458 | -
# 15 | 4.8993 4.9482 4.9914 | 1.034 1.110 1.205 | 22 | 4.8608 1.744 | 1.419 | -2.68
# band | search trials (code:AMP_HI@clock ns) | check | TGT 7 margin (mV)
#  0 | 32:0@5.7 48:1@7.7 40:0@8.7 44:1@10.7 42:1@17.7 41:0@9.7 | 42:1@17.7 | 434.6
#  1 | 32:0@5.7 48:1@6.7 40:0@15.7 44:1@8.7 42:1@10.7 41:1@14.7 | 41:1@14.7 | 429.1
#  2 | 32:0@5.7 48:1@6.7 40:1@11.7 36:0@6.7 38:0@9.7 39:1@17.7 | 39:1@17.7 | 423.5
#  3 | 32:0@5.7 48:1@5.7 40:1@9.7 36:0@8.7 38:1@15.7 37:0@11.7 | 38:1@15.7 | 417.7
#  4 | 32:0@6.7 48:1@5.7 40:1@7.7 36:1@17.7 34:0@7.7 35:0@9.7 | 36:1@17.7 | 412.0
#  5 | 32:0@6.7 48:1@5.7 40:1@7.7 36:1@10.7 34:0@10.7 35:1@17.7 | 35:1@17.7 | 406.1
#  6 | 32:0@8.7 48:1@5.7 40:1@6.7 36:1@8.7 34:1@12.7 33:0@17.7 | 34:1@12.7 | 400.1
#  7 | 32:1@17.7 16:0@5.7 24:0@5.7 28:0@6.7 30:0@7.7 31:0@9.7 | 32:1@17.7 | 394.0
#  8 | 32:1@9.7 16:0@5.7 24:0@5.7 28:0@6.7 30:0@11.7 31:1@13.7 | 31:1@13.7 | 387.8
#  9 | 32:1@8.7 16:0@5.7 24:0@5.7 28:0@8.7 30:1@11.7 29:0@17.7 | 30:1@11.7 | 381.5
# 10 | 32:1@7.7 16:0@5.7 24:0@5.7 28:1@17.7 26:0@7.7 27:0@9.7 | 28:1@17.7 | 375.1
# 11 | 32:1@6.7 16:0@5.7 24:0@6.7 28:1@9.7 26:0@10.7 27:1@12.7 | 27:1@12.7 | 368.6
# 12 | 32:1@5.7 16:0@5.7 24:0@8.7 28:1@7.7 26:1@11.7 25:0@17.7 | 26:1@11.7 | 361.8
# 13 | 32:1@5.7 16:0@5.7 24:1@17.7 20:0@5.7 22:0@6.7 23:0@8.7 | 24:1@17.7 | 355.0
# 14 | 32:1@5.7 16:0@5.7 24:1@9.7 20:0@6.7 22:0@9.7 23:1@17.7 | 23:1@17.7 | 348.0
# 15 | 32:1@4.7 16:0@5.7 24:1@7.7 20:0@7.7 22:1@12.7 21:0@9.7 | 22:1@12.7 | 340.7
```

### ff_cold: band table (1806e19)

```
# vco bench at VDD 1.89 V: window 0.420..1.470 V, AMP_START 44, TGT 3, short runs from the operating point
# band | f (GHz) at VTUNE lo c hi | Vpp at lo c hi | code | f, Vpp at AMP_START | idd (mA) | DET on shift (MHz)
#  0 | 4.7230 4.7641 4.8097 | 1.251 1.275 1.310 | 13 | 4.5453 2.454 | 1.679 | -1.11
#  1 | 4.7579 4.8008 4.8483 | 1.179 1.204 1.241 | 12 | 4.5700 2.466 | 1.567 | -
#  2 | 4.7885 4.8320 4.8801 | 1.197 1.222 1.259 | 12 | 4.5951 2.477 | 1.570 | -
#  3 | 4.8195 4.8637 4.9123 | 1.215 1.241 1.278 | 12 | 4.6206 2.489 | 1.576 | -
#  4 | 4.8511 4.8959 4.9451 | 1.234 1.259 1.297 | 12 | 4.6465 2.500 | 1.580 | -
#  5 | 4.8831 4.9284 4.9783 | 1.252 1.278 1.315 | 12 | 4.6728 2.512 | 1.584 | -
#  6 | 4.9223 4.9697 5.0221 | 1.174 1.202 1.242 | 11 | 4.6996 2.524 | 1.472 | -
#  7 | 4.9562 5.0042 5.0572 | 1.195 1.222 1.262 | 11 | 4.7269 2.536 | 1.476 | -1.3
#  8 | 4.9905 5.0392 5.0930 | 1.214 1.242 1.282 | 11 | 4.7546 2.548 | 1.480 | -
#  9 | 5.0254 5.0748 5.1291 | 1.234 1.262 1.302 | 11 | 4.7828 2.560 | 1.484 | -
# 10 | 5.0608 5.1108 5.1658 | 1.254 1.281 1.322 | 11 | 4.8114 2.573 | 1.489 | -
# 11 | 5.1054 5.1580 5.2162 | 1.171 1.200 1.243 | 10 | 4.8405 2.585 | 1.372 | -
# 12 | 5.1430 5.1964 5.2554 | 1.192 1.221 1.265 | 10 | 4.8702 2.598 | 1.377 | -
# 13 | 5.1813 5.2354 5.2950 | 1.213 1.243 1.286 | 10 | 4.9004 2.611 | 1.381 | -
# 14 | 5.2201 5.2749 5.3353 | 1.234 1.264 1.308 | 10 | 4.9311 2.623 | 1.385 | -
# 15 | 5.2595 5.3149 5.3761 | 1.256 1.285 1.329 | 10 | 4.9624 2.637 | 1.389 | -1.36
# band | search trials (code:AMP_HI@clock ns) | check | TGT 7 margin (mV)
#  0 | 32:1@3.7 16:1@3.7 8:0@5.7 12:0@9.7 14:1@4.7 13:1@5.7 | 13:1@5.7 | 236.5
#  1 | 32:1@3.7 16:1@3.7 8:0@5.7 12:1@17.7 10:0@6.7 11:0@6.7 | 12:1@17.7 | 233.8
#  2 | 32:1@3.7 16:1@3.7 8:0@5.7 12:1@8.7 10:0@6.7 11:0@6.7 | 12:1@8.7 | 231.0
#  3 | 32:1@3.7 16:1@3.7 8:0@5.7 12:1@6.7 10:0@6.7 11:0@7.7 | 12:1@6.7 | 228.3
#  4 | 32:1@3.7 16:1@3.7 8:0@5.7 12:1@5.7 10:0@6.7 11:0@7.7 | 12:1@5.7 | 225.5
#  5 | 32:1@3.7 16:1@3.7 8:0@5.7 12:1@5.7 10:0@6.7 11:0@8.7 | 12:1@5.7 | 222.7
#  6 | 32:1@3.7 16:1@3.7 8:0@5.7 12:1@5.7 10:0@6.7 11:1@17.7 | 11:1@17.7 | 219.8
#  7 | 32:1@3.7 16:1@3.7 8:0@5.7 12:1@4.7 10:0@6.7 11:1@8.7 | 11:1@8.7 | 216.8
#  8 | 32:1@3.7 16:1@3.7 8:0@5.7 12:1@4.7 10:0@6.7 11:1@6.7 | 11:1@6.7 | 213.9
#  9 | 32:1@3.7 16:1@3.7 8:0@5.7 12:1@4.7 10:0@7.7 11:1@5.7 | 11:1@5.7 | 210.8
# 10 | 32:1@3.7 16:1@3.7 8:0@6.7 12:1@4.7 10:0@8.7 11:1@5.7 | 11:1@5.7 | 207.7
# 11 | 32:1@3.7 16:1@3.7 8:0@6.7 12:1@4.7 10:1@17.7 9:0@6.7 | 10:1@17.7 | 204.6
# 12 | 32:1@3.7 16:1@3.7 8:0@6.7 12:1@3.7 10:1@8.7 9:0@6.7 | 10:1@8.7 | 201.4
# 13 | 32:1@3.7 16:1@3.7 8:0@6.7 12:1@3.7 10:1@6.7 9:0@6.7 | 10:1@6.7 | 198.1
# 14 | 32:1@3.7 16:1@3.7 8:0@6.7 12:1@3.7 10:1@5.7 9:0@7.7 | 10:1@5.7 | 194.7
# 15 | 32:1@3.7 16:1@3.7 8:0@6.7 12:1@3.7 10:1@5.7 9:0@7.7 | 10:1@5.7 | 191.3
```

## Figures by corner: the transient bench, schematic divider

Run `VCO_BENCH_JOBS=1 signoff sim signoff/katydid.toml vco --corner CORNER --out build/out-vco-CORNER` (the three
corners side by side, one ngspice run each; the transient benches/vco.tcl of d81d4d3 and before, schematic):

| figure | target | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| f_min_ghz | <= 4.78 (aim 4.76) | 4.4994 | 4.2983 | 4.7348 |
| f_max_ghz | >= 4.98 (aim 5.00) | 5.1881 | 5.0063 | 5.3908 |
| overlap | >= 0.3334 (aim 0.5 at ss_hot) | 0.559..0.600 | 0.421..0.468 | 0.573..0.667 |
| vpp | 1.0..1.4 | 1.096..1.259 | 1.025..1.210 | 1.174..1.331 |
| kvco_max_mhz_per_v | about 120 | 116.5 | 108.3 | 125.2 |
| kvco_min_mhz_per_v |  | 69.1 | 55.5 | 68.6 |
| band_step_mhz | about 45 | 32.6..49.6 | 34.0..51.2 | 30.7..47.7 |
| band_cal_code |  | 14..22 | 22..42 | 10..13 |
| vpp_amp_start_min | >= 1.0 at ss_hot | 1.874 | 1.150 | 2.457 |
| push_mhz |  | 78.9..205.3 | 1.2..85.8 | 219.3..353.2 |
| det_shift_mhz |  | -1.16..1.23 | -1.21..1.14 | -1.42..0.00 |
| amp_err_bands | 0 | 0 | 0 | 0 |
| tgt7_hi_bands | 0 | 0 | 0 | 0 |
| tgt7_margin_mv | > 0 | 246.0 | 286.2 | 181.7 |
| idd_ma | about 1.8 | 1.615 | 1.787 | 1.476 |
| settle_10_100_pct | < 0.05 | 0.0256 | 0.0206 | 0.0095 |

amp_start_code = 44 at every corner (the logic's AMP_START register): at ss_hot its lowest swing is
vpp_amp_start_min above, at band 0. push_mhz is f at the calibrated code (window centre, DET_EN 0) minus f at AMP_START
(window centre, DET_EN 1); the detector's own share is det_shift_mhz (f with DET_EN 1 minus DET_EN 0 at the
calibrated code, within the 1 MHz resolution of a 20-cycle window).

### tt: band table

`VCO_BENCH_JOBS=1 signoff sim signoff/katydid.toml vco --corner tt --out build/out-vco-tt`:

```
# vco bench at VDD 1.80 V: window 0.400..1.400 V, AMP_START 44, TGT 3, search every 20 ns
# band | f (GHz) at VTUNE lo q1 c q3 hi | Vpp at lo c hi | code | f, Vpp at AMP_START | DET on shift (MHz) | idd (mA)
#  0 | 4.4994 4.5167 4.5372 4.5568 4.5767 | 1.137 1.175 1.227 | 22 | 4.4583 1.874 | +0.00 | 1.854
#  1 | 4.5321 4.5506 4.5714 4.5924 4.6115 | 1.109 1.148 1.202 | 21 | 4.4860 1.893 | -1.04 | 1.790
#  2 | 4.5652 4.5840 4.6041 4.6243 4.6458 | 1.137 1.176 1.231 | 21 | 4.5142 1.913 | +0.00 | 1.798
#  3 | 4.5998 4.6189 4.6404 4.6609 4.6827 | 1.109 1.149 1.205 | 20 | 4.5426 1.932 | -1.08 | 1.732
#  4 | 4.6339 4.6533 4.6751 4.6959 4.7181 | 1.137 1.179 1.235 | 20 | 4.5717 1.952 | +0.00 | 1.740
#  5 | 4.6696 4.6904 4.7125 4.7337 4.7562 | 1.108 1.150 1.209 | 19 | 4.6012 1.972 | -1.11 | 1.675
#  6 | 4.7048 4.7248 4.7483 4.7710 4.7939 | 1.138 1.181 1.239 | 19 | 4.6312 1.992 | -1.13 | 1.682
#  7 | 4.7427 4.7653 4.7881 4.8112 4.8356 | 1.106 1.151 1.212 | 18 | 4.6617 2.013 | -1.15 | 1.615
#  8 | 4.7813 4.8019 4.8263 4.8485 4.8721 | 1.137 1.182 1.244 | 18 | 4.6927 2.034 | -1.16 | 1.623
#  9 | 4.8204 4.8438 4.8674 4.8924 4.9164 | 1.103 1.150 1.213 | 17 | 4.7244 2.055 | +0.00 | 1.553
# 10 | 4.8603 4.8816 4.9068 4.9322 4.9566 | 1.135 1.182 1.247 | 17 | 4.7567 2.076 | +0.00 | 1.560
# 11 | 4.9020 4.9249 4.9505 4.9764 5.0025 | 1.099 1.149 1.215 | 16 | 4.7894 2.098 | +1.23 | 1.488
# 12 | 4.9432 4.9665 4.9925 5.0176 5.0454 | 1.134 1.183 1.251 | 16 | 4.8229 2.120 | -0.00 | 1.497
# 13 | 4.9875 5.0125 5.0378 5.0659 5.0942 | 1.101 1.153 1.223 | 15 | 4.8568 2.142 | +0.00 | 1.429
# 14 | 5.0302 5.0556 5.0826 5.1099 5.1374 | 1.137 1.189 1.259 | 15 | 4.8915 2.164 | +0.00 | 1.437
# 15 | 5.0774 5.1033 5.1322 5.1613 5.1881 | 1.096 1.151 1.225 | 14 | 4.9268 2.187 | +0.00 | 1.363
```

Gain per band (largest of the four quarter-window slopes, MHz/V at the VCO): 82, 84, 86, 87, 89, 90, 94, 98, 97, 100, 102, 105, 111, 114, 110, 116.

### ss_hot: band table

`VCO_BENCH_JOBS=1 signoff sim signoff/katydid.toml vco --corner ss_hot --out build/out-vco-ss_hot`:

```
# vco bench at VDD 1.71 V: window 0.380..1.330 V, AMP_START 44, TGT 3, search every 20 ns
# band | f (GHz) at VTUNE lo q1 c q3 hi | Vpp at lo c hi | code | f, Vpp at AMP_START | DET on shift (MHz) | idd (mA)
#  0 | 4.2983 4.3122 4.3290 4.3450 4.3601 | 1.052 1.097 1.160 | 42 | 4.3278 1.150 | +0.00 | 2.095
#  1 | 4.3318 4.3450 4.3630 4.3792 4.3946 | 1.064 1.110 1.174 | 41 | 4.3611 1.189 | -0.00 | 2.072
#  2 | 4.3668 4.3821 4.3985 4.4150 4.4316 | 1.047 1.095 1.160 | 39 | 4.3950 1.228 | +0.97 | 2.006
#  3 | 4.4014 4.4170 4.4356 4.4524 4.4683 | 1.059 1.108 1.175 | 38 | 4.4295 1.268 | -0.00 | 1.982
#  4 | 4.4385 4.4543 4.4733 4.4903 4.5076 | 1.041 1.092 1.160 | 36 | 4.4644 1.308 | +0.00 | 1.914
#  5 | 4.4763 4.4924 4.5116 4.5280 4.5465 | 1.053 1.105 1.175 | 35 | 4.4996 1.349 | -1.02 | 1.888
#  6 | 4.5137 4.5310 4.5506 4.5683 4.5861 | 1.065 1.118 1.190 | 34 | 4.5355 1.389 | -1.04 | 1.860
#  7 | 4.5537 4.5704 4.5914 4.6104 4.6275 | 1.043 1.098 1.172 | 32 | 4.5715 1.429 | -0.00 | 1.787
#  8 | 4.5945 4.6115 4.6318 4.6512 4.6707 | 1.055 1.111 1.188 | 31 | 4.6080 1.469 | +0.00 | 1.760
#  9 | 4.6361 4.6533 4.6751 4.6937 4.7125 | 1.065 1.124 1.203 | 30 | 4.6449 1.509 | -1.09 | 1.729
# 10 | 4.6795 4.6981 4.7203 4.7393 4.7596 | 1.039 1.098 1.181 | 28 | 4.6822 1.548 | -1.11 | 1.650
# 11 | 4.7237 4.7416 4.7642 4.7847 4.8054 | 1.049 1.111 1.195 | 27 | 4.7199 1.587 | +1.14 | 1.619
# 12 | 4.7687 4.7881 4.8123 4.8321 4.8520 | 1.060 1.123 1.210 | 26 | 4.7582 1.628 | -1.16 | 1.585
# 13 | 4.8170 4.8368 4.8614 4.8828 4.9032 | 1.025 1.092 1.182 | 24 | 4.7969 1.668 | -1.18 | 1.499
# 14 | 4.8638 4.8852 4.9104 4.9322 4.9542 | 1.030 1.099 1.192 | 23 | 4.8361 1.708 | -1.21 | 1.458
# 15 | 4.9152 4.9358 4.9615 4.9838 5.0063 | 1.038 1.110 1.206 | 22 | 4.8758 1.748 | +0.00 | 1.421
```

Gain per band (largest of the four quarter-window slopes, MHz/V at the VCO): 71, 76, 70, 78, 80, 81, 82, 88, 85, 92, 93, 95, 102, 104, 106, 108.

### ff_cold: band table

`VCO_BENCH_JOBS=1 signoff sim signoff/katydid.toml vco --corner ff_cold --out build/out-vco-ff_cold`:

```
# vco bench at VDD 1.89 V: window 0.420..1.470 V, AMP_START 44, TGT 3, search every 20 ns
# band | f (GHz) at VTUNE lo q1 c q3 hi | Vpp at lo c hi | code | f, Vpp at AMP_START | DET on shift (MHz) | idd (mA)
#  0 | 4.7348 4.7529 4.7755 4.7985 4.8216 | 1.255 1.279 1.314 | 13 | 4.5562 2.457 | +0.00 | 1.679
#  1 | 4.7699 4.7881 4.8123 4.8368 4.8591 | 1.182 1.207 1.244 | 12 | 4.5812 2.468 | +0.00 | 1.568
#  2 | 4.7996 4.8193 4.8438 4.8685 4.8924 | 1.200 1.226 1.262 | 12 | 4.6063 2.479 | -1.17 | 1.572
#  3 | 4.8309 4.8520 4.8745 4.9008 4.9249 | 1.219 1.244 1.281 | 12 | 4.6321 2.489 | +0.00 | 1.577
#  4 | 4.8638 4.8828 4.9080 4.9334 4.9579 | 1.237 1.262 1.300 | 12 | 4.6581 2.502 | +0.00 | 1.581
#  5 | 4.8960 4.9152 4.9395 4.9665 4.9913 | 1.256 1.281 1.318 | 12 | 4.6845 2.514 | -0.00 | 1.585
#  6 | 4.9358 4.9554 4.9813 5.0088 5.0340 | 1.179 1.205 1.245 | 11 | 4.7114 2.526 | +0.00 | 1.472
#  7 | 4.9689 4.9900 5.0163 5.0429 5.0697 | 1.198 1.225 1.265 | 11 | 4.7388 2.538 | +0.00 | 1.476
#  8 | 5.0038 5.0251 5.0518 5.0787 5.1059 | 1.216 1.245 1.284 | 11 | 4.7667 2.550 | -1.28 | 1.480
#  9 | 5.0391 5.0607 5.0878 5.1151 5.1427 | 1.237 1.264 1.304 | 11 | 4.7950 2.562 | -1.29 | 1.485
# 10 | 5.0736 5.0955 5.1230 5.1520 5.1800 | 1.257 1.284 1.324 | 11 | 4.8238 2.575 | +0.00 | 1.490
# 11 | 5.1190 5.1427 5.1706 5.2016 5.2301 | 1.174 1.203 1.246 | 10 | 4.8532 2.587 | +0.00 | 1.373
# 12 | 5.1560 5.1813 5.2097 5.2397 5.2687 | 1.195 1.224 1.267 | 10 | 4.8831 2.600 | +0.00 | 1.377
# 13 | 5.1948 5.2192 5.2480 5.2798 5.3093 | 1.216 1.245 1.288 | 10 | 4.9134 2.613 | +0.00 | 1.382
# 14 | 5.2342 5.2590 5.2882 5.3206 5.3490 | 1.237 1.266 1.310 | 10 | 4.9444 2.625 | +0.00 | 1.385
# 15 | 5.2743 5.2980 5.3291 5.3619 5.3908 | 1.258 1.287 1.331 | 10 | 4.9759 2.639 | -1.42 | 1.389
```

Gain per band (largest of the four quarter-window slopes, MHz/V at the VCO): 88, 93, 94, 100, 97, 103, 105, 102, 104, 105, 111, 118, 114, 121, 123, 125.

## Varactor bias settling

f of band 7 at AMP_START, window centre, DET_EN 0, at 10 ns against after 55 ns from the operating point with
the gates' charge left alone (settle_10_55_pct, the vco bench's settling check): 0.0168 % at tt, 0.0189 % at ss_hot, 0.0095 % at ff_cold (1806e19), under the 0.05 % line. The bench of
40f5918 read 0.0142 % at tt, 0.0191 % at ss_hot, 0.0072 % at ff_cold at 10 against 105 ns; the transient
bench 0.0256 / 0.0206 / 0.0095 % from crossing times rounded to 1 ps. Before the bias network was changed
(46k feeds on a 27 uA ladder) a checking deck of band 7 at AMP 30 read 4.8773 GHz at 10 ns and 4.8748 GHz at
83 ns at tt (0.06 %), 0.08 % at ff_cold (design notes). The bench's f runs no longer read at 10 ns: they set
the gates' charge right and read from 4.1 ns (f_set_error_mhz: +0.10 MHz at tt, +0.27 at ss_hot, -0.12 at ff_cold against f after 55 ns, where f read from 10 ns is +0.78 / +0.86 / +0.45 MHz).

## Sizing runs

The bank, CF and varactor were sized with short decks (VCO + coil + amp_reader off + div2 + 27 fF a side;
f over 20 cycles, Vpp; bands 0, 1, 14, 15 at each corner's window ends; the AMP code found by bisection
for 1.2 Vpp at the window centre), written for the sizing and not kept. The last of them (the netlist as
committed except CF 13.41 um) read f_min 4.5077 / 4.3004 / 4.7524 GHz and f_max 5.1996 / 5.0075 / 5.4213 GHz
at tt / ss_hot / ff_cold; the vco bench's own search finds slightly different codes, hence the figures above.

## amp bench (benches/amp_reader.sp)

Threshold of TGT 3 at band 7, window centre, on running VCOs (AMP 8..63), the TGT 7 check at band 15 and
AMP 63, the detector's supply on and off.
`signoff sim signoff/katydid.toml amp --corner CORNER` (schematic), at 204d241 (the replica reference) against
3026f08 (the reference from the tank's mean and VDD alone):

| figure | tt | ss_hot | ff_cold | 3026f08: tt / ss_hot / ff_cold |
|---|---|---|---|---|
| vpp_th (TGT 3 threshold, Vpp) | 1.1664 | 1.1729 | 1.1776 | 1.1494 / 1.0926 / 1.2093 |
| amp_hi_ok (comparator flips at the same pair of codes) | 1 | 1 | 1 | 1 / 1 / 1 |
| vpp_63_b15 (largest swing, Vpp) | 2.497 | 2.052 | 2.957 | 2.493 / 2.047 / 2.952 |
| tgt7_margin_mv (REF - ENVS at TGT 7, band 15, AMP 63) | 334.8 | 384.6 | 271.7 | 244.8 / 297.9 / 177.9 |
| i_on_ua (detector supply, DET_EN 1, AMP 8) | 135.6 | 110.8 | 167.2 | 108.0 / 91.2 / 130.3 |
| i_off_ua (DET_EN 0) | 0.132 | 0.122 | 0.138 | 0.126 / 0.118 / 0.131 |

The threshold holds within +0.011 V of its tt value (1.166 Vpp) at ss_hot and ff_cold; before, the VDD share
alone moved it by -0.056 / +0.060 V, and the first cut's static replica read 1.067 / 0.919 / 1.275 Vpp (design
notes). At tt the smallest code above the threshold (one code is 3 % of the swing at ss_hot and up to 10 % at
ff_cold) gives 1.17..1.27 Vpp. The replica's own current is most of the rise of i_on_ua (20..37 uA at AMP 8; it
grows with the code, about 1/16 of the core's). TGT 7 gains margin because CMT is pulled up against the
2 x 100k averager instead of 2 x 20k.

Model bench at tt (`signoff sim signoff/katydid.toml model --corner tt`, circuits of 204d241): the detector
on transistors at band 8 reads AMP_HI 0 at 1.195 Vpp (AMP 18) and 1 at 1.253 Vpp (AMP 19), model threshold
1.224 Vpp; at TGT 7 and code 63 AMP_HI is 0 in bands 0, 8 and 15 (up to 2.478 Vpp); amp_error_flag 1,
lock_time_us 29.31 for all 32 LOs, jitter_ps 1.199..1.387 (main's CI runs: 1, 29.31, 1.22..1.42).

The planted fault `tests/faults/amp_tgt7_decode.patch` (TGT 7's first decode switch with its gate on VDD)
applies unchanged: the decode is the one it was written for. The model bench at tt on a patched copy (same
circuits): at TGT 7 the detector reads AMP_HI 0 at AMP 26 (1.572 Vpp) and 1 at AMP 27 (1.607 Vpp), and 1 at
code 63 in bands 0, 8 and 15; the TGT 7 cold start ends with AMP_ERR 0, amp_error_flag 0.

At the crossing corner ss_cold (ss, -40 C, 1.71 V; `signoff sim signoff/crossings.toml amp --corner ss_cold`,
204d241): vpp_th 1.2663, amp_hi_ok 1, vpp_63_b15 2.399, tgt7_margin_mv 327.2, i_on_ua 106.8, i_off_ua 0.098;
AMP 36 reaches 1.758 Vpp there. The reference of 3026f08 read 1.1254 there (AMP 36 at 1.749 Vpp, amp_hi_ok 1,
tgt7_margin_mv 218.7). The threshold now sits 0.10 V above tt's (before: 0.024 V below): cold slow devices
raise the core pfet's source-gate drop, which the replica's share follows; ss_cold is not one of the
specification's three corners, and the calibrated swings there were not run.

### The replica reference in the vco bench (partial)

The vco bench's own band decks at 204d241 (the runs of `signoff sim signoff/katydid.toml vco --corner CORNER`,
stopped for time after the bands below; band 15 at ss_hot run alone from the same deck, and again with the
amp_reader of 3026f08 in its cell list). Per band: calibrated code, f at TUNE_LO / centre / TUNE_HI (GHz),
Vpp at TUNE_LO / centre / TUNE_HI, TGT 7 margin (mV):

| corner, band | code | f lo, c, hi | Vpp lo, c, hi | TGT 7 margin |
|---|---|---|---|---|
| tt, 0 | 22 | 4.48938 4.52798 4.56700 | 1.145 1.185 1.237 | 427.4 |
| tt, 1 | 22 | 4.52082 4.55988 4.59928 | 1.172 1.213 1.265 | 423.5 |
| tt, 2 | 21 | 4.55452 4.59476 4.63542 | 1.145 1.187 1.240 | 419.5 |
| ff_cold, 0 | 12 | 4.72857 4.77064 4.81742 | 1.173 1.198 1.235 | 331.1 |
| ff_cold, 1 | 12 | 4.75862 4.80130 4.84867 | 1.191 1.217 1.253 | 328.3 |
| ss_hot, 0 | 49 | 4.28432 4.31517 4.34330 | 1.222 1.269 1.327 | 520.7 |
| ss_hot, 1 | 46 | 4.31876 4.35054 4.37962 | 1.194 1.243 1.303 | 515.2 |
| ss_hot, 2 | 44 | 4.35339 4.38600 4.41582 | 1.186 1.236 1.298 | 509.7 |
| ss_hot, 3 | 42 | 4.38895 4.42241 4.45297 | 1.176 1.228 1.292 | 504.1 |
| ss_hot, 7 | 34 | 4.55753 4.59485 4.62867 | 1.167 1.224 1.293 | 475.4 |
| ss_hot, 15 | 22 | 4.92285 4.97022 5.01213 | 1.099 1.173 1.264 | 422.3 |
| ss_hot, 15 (3026f08) | 21 | 4.92337 4.97193 5.01581 | 1.036 1.111 1.206 | 335.6 |

At ss_hot the top band ends at 5.0121 GHz (3.7 MHz below main's 5.0158, 32 MHz over 4.98) and the swings
are 0.06 V larger, as the threshold is. f at AMP_START in band 15 moves by -0.4 MHz (4.87429 against
4.87465 GHz): the 2 x 100k averager loads the tank no more than the 2 x 20k did. The threshold follows the
code a little (SPR rises with the code, as the replica's top drop falls): at ss_hot the high codes of the
low bands calibrate at 1.23..1.27 Vpp at the centre, band 15 at 1.17. At ff_cold band 0 ends at 4.7286 GHz
(bands_low: 51 MHz under 4.78); f of band 7 at AMP_START settles to 0.0076 % between 10 and 105 ns. The other bands were not run for lack of time.

## Not met or not done

- band_overlap aim: 0.421 at ss_hot (the spec's 0.3334 holds; the aim was 0.5). The MIM spread forces the
  range (tt 4.50..5.19 GHz), and a larger varactor share would raise the gain above 120 MHz/V.
- The push from AMP_START (44) to the calibrated code is 219..353 MHz at ff_cold (2.46 Vpp at AMP_START):
  the sequencer's order (calibrate at the middle band, search bands at that code, calibrate again, verify)
  is what keeps it out of the band choice.
- Bench cost: 26.6 core-minutes at ff_cold (8411749, each run waited for, two at once at a load of 10..16;
  `doc/notes/cost.md`: the 9.3..10.6 counted at 1806e19 left out the runs never waited for), against the
  architecture's 5 and the aim of 6; the bench of 40f5918 counted 19.8..21.7 (also short by its last
  runs), the transient bench 24..32.
- Gain: the bench reads the half-window slopes (TUNE_LO to the centre, the centre to TUNE_HI) and each
  band's mean over the window; the quarter-window maximum, 122.3 MHz/V at ff_cold (2 % over the 120 MHz/V
  line), was last read by the bench of 40f5918, 125.2 by the transient bench.
- f_set_error_mhz is +0.27 MHz at ss_hot (+0.10 tt, -0.12 ff_cold): the charge a volt (0.24 pF) is tt's; the MIM corners move it by
  +-11.5 %, which the second and third settings take up only in part.
- No plots (no plotting package on this machine's Python).

