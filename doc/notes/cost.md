# Cost of the sign-off run

Latest whole run: the clean-clone `.ci/run` of 062ce29, 82.9 min of wall time and 289.2 core-minutes against the
plan's 135 without the monitor's benches (8411749: 70.6 min, 440.7) (`doc/attempts/cost.md`, which also says where the time goes). The
sections below are the runs that led there, oldest first.

The budget (`doc/design_review.rst`, F11): the whole `.ci/run` within 45 min of wall time and 250
core-minutes on 8 cores. The clean-clone run of b9bb446 took 43.4 min (`signoff run signoff/katydid.toml`)
and 283 core-minutes (whole `.ci/run`, `/usr/bin/time -v`); the iq, monitor and selftest
benches and a second configuration (`signoff/div2.toml`).

Times below are of one bench alone at one corner, `signoff sim signoff/katydid.toml BENCH --corner C`
under `/usr/bin/time` (wall, and user + system = core time), on an 8-core machine while other
runs held its load average at 3..10: a time is good to perhaps 20 %, and the same bench ran up to
twice as long inside the whole run (CI of b9bb446: loop 29 min a corner, vco 24, model 15).

## Where the time went (loop bench, tt, before the cut)

Run `signoff sim signoff/katydid.toml loop --corner tt` at bf8a39c (schematic divider): 18.3 min of wall
time, 32.5 core-minutes.
- block measurements 5.1 min (one run at a time, two during the dividers deck and the tuning points):
  amplitude calibration at band 8 (four 11 ns runs of the whole chain, 22..30 s each), band search (four
  runs, the first of them the calibration's last run again), calibration in band 11 (one run), four
  tuning points, the dividers deck (beside the search), the pump and filter, three model runs;
- the two transistor runs from lock, side by side: 13.5 min, 265 ns each (12 ns start-up, the divider's
  latency and three FDIV cycles to the aligned REF edge, then 21 REF cycles: ten locked, the step, ten
  after it).

## What was cut

- **Loop bench, the stepped comparison** (`tcl/loopdecks.tcl`, `step_pre`): the step comes after five
  locked cycles instead of ten, so both transistor runs last 16 REF cycles after the aligned edge (215 ns,
  not 265). The comparison does not need the ten cycles before the step: the response is the stepped run
  minus the unstepped run over the same cycles, from the same state with the same MASH sequence, so the
  start-up cancels; pfd_error and power are still taken over the unstepped run's first ten cycles, and the
  response over ten cycles after the step. A step after one locked cycle did not hold (design notes,
  "Cost"): the pump gives less charge in its first cycles after the loop closes.
- **Loop bench, the band search's first try**: band 8 at the calibrated code is the calibration's last
  run; the search takes it from there instead of running the same deck again (one 11 ns chain run).
- **One Gaussian elimination** (`meas::solve` in `tcl/meas.tcl`, tcltest cases): `meas::polyfit` and the
  model bench's `modeldecks::lsq` call it; the model bench's fits are bit-identical (a 70-point tank fit
  with both solvers).

## The loop bench with one transistor run

The bench as it was at 5c80fd1; the transistor run's start and end were cut at 1aaff65 (next section).
`tcl/loopbench.tcl`, `tcl/loopdecks.tcl` (`transistor_loop`, `model_from_state`), `benches/loop/closed.sp`,
`model/pll_model.sp` and `model/mmd_model.sv` (a run from a given state); doc/notes/pump.md.
- **One transistor run instead of two**: the whole pll_top from the settled model state, 21 REF cycles
  after the aligned start (ten locked cycles, REF delayed by 1 ns, ten more cycles: 265 ns), where two runs
  of 16 cycles (215 ns each) ran side by side. pfd_error_ns and power_mw come from the same ten locked
  cycles as before.
- **The comparison**: with no unstepped transistor run, the model is started from the transistors' own
  state at the step: the filter's three nodes (CPOUT, the R2-C2 node, VTUNE) at a time T0 in the REF low
  phase before the step, the divider's phase (its first FDIV edge on the transistors' FDIV edge nearest the
  step's REF edge, REF on the transistors' grid) and the MASH's place in its sequence (the model's MASH
  clocked before the run as often as the transistors' was from release to that edge). The model runs
  twice from that state (about 0.1 s each), stepped and unstepped; each response is its REF-cycle means
  of VTUNE less the unstepped model's, and step_error_pct is the largest difference over the ten cycles
  after the step (the transistors' cycle means against the stepped model's) as a share of the model's
  largest response. The unstepped model takes off the model's own drift from the state and the MASH's
  pattern on the cycle means. The model's DIV - REF after the step is printed beside the transistors':
  at tt they agree to within 4 ps in each of the ten cycles.
- **The VCO's band, calibration and tuning runs on the spur bench's deck** (`benches/spur/vco.sp`, the tank
  with everything on its nets; `loopdecks::vco_template`): 6.6 s a run against 22 s on the whole chain.
  Checked at each corner run below against `benches/loop/chain.sp` (the same procedures, the same header
  and cells, by hand, one run at a time): the same band, amplitude code, VLOCK and gain, and each tuning
  point within 1 kHz at tt and ss_hot and 4.3 kHz at ff_cold (table below; the chain's calibration, search
  and tuning took 334..507 s of wall time a corner, one run at a time beside the bench's transistor run).

| corner | deck | band search code | band, code | VLOCK | gain at lock (window), MHz/V | tuning points, vco.sp less chain.sp |
|---|---|---|---|---|---|---|
| tt | chain.sp | 18 | 12, 16 | 0.7048 V | 102.3 (99.3..102.7, mean 101.6) | |
| tt | vco.sp | 18 | 12, 16 | 0.7048 V | 102.3 (99.3..102.7, mean 101.6) | -0.9..+0.5 kHz |
| ss_hot | chain.sp | 34 | 15, 24 | 1.0479 V | 90.8 (68.6..98.8, mean 91.9) | |
| ss_hot | vco.sp | 34 | 15, 24 | 1.0479 V | 90.8 (68.6..98.8, mean 91.9) | -0.4..+0.3 kHz |
| ff_cold | chain.sp | 11 | 6, 11 | 0.8431 V | 99.5 (72.5..101.9, mean 94.9) | |
| ff_cold | vco.sp | 11 | 6, 11 | 0.8431 V | 99.5 (72.5..101.9, mean 94.9) | -4.3..-2.0 kHz |

Runs, each `/usr/bin/time -v signoff sim signoff/katydid.toml loop --corner C` alone (one corner at a time),
on the tree of 5c80fd1 (div2 extracted, every other block schematic), on a machine other runs
held busy; main at d81d4d3 for the tt baseline, the clean-clone CI run of 0844377 for the other corners:

| run | corner | wall (min) | core (min) | transistor run | pfd_error_ns | power_mw | step_error_pct |
|---|---|---|---|---|---|---|---|
| main, d81d4d3 (two runs of 16 cycles) | tt | 15.1 | 26.1 | 10.1 min, two at once | 0.58515 | 16.623 | 6.1383 |
| CI of 0844377 | ss_hot | | | | 0.569 | 14.30 | 6.52 |
| CI of 0844377 | ff_cold | | | | 0.586 | 19.10 | 6.75 |
| one run of 21 cycles (5c80fd1) | tt | 17.9 | 18.9 | 16.4 min | 0.585138 | 16.6234 | 2.72398 |
| one run of 21 cycles (5c80fd1) | ss_hot | 12.3 | 13.5 | 10.8 min | 0.568828 | 14.3027 | 1.8303 |
| one run of 21 cycles (5c80fd1) | ff_cold | 16.2 | 17.4 | 14.7 min | 0.585789 | 19.1023 | 4.0442 |
| one run, channel 11 receive (`KATYDID_CHANNEL=ch11_rx`, 6e51f31) | tt | 18.8 | 20.2 | 16.8 min | 0.288409 | 16.5953 | 3.04698 |

pfd_error_ns and power_mw agree with the runs before to the digits those give (the same ten locked cycles
from the same start; at tt 0.585138 against 0.58515 ns, 16.6234 against 16.623 mW); step_error_pct fell from 6.1..6.8 to 1.8..4.0 %. Every row the bench feeds stays met at the
three corners: lock_ch26_tt and lock_ch26 (at most 1 ns), model_phase_step (at most 20 %), power_locked (at
most 22 mW at tt) and power_locked_corners. Core time fell from 26.1 to 18.9 core-minutes at tt (13.5..18.9
over the corners): the transistor run is 87 % of it (987 s of 1137 s at tt) and the VCO's runs on the lighter
deck about 1.5 min of wall time. The transistor run alone took 10.8..16.4 min on a machine other
runs held busy (ss_hot's ran on the quietest); at 265 ns it is 1.23 times each of the two 215 ns runs it
replaces, so the bench's wall time does not fall (the two ran side by side), and it stays above the guide line
of 8 core-minutes a corner: the rest is the whole pll_top at LO resolution for 265 ns.

The spur bench shared `tcl/loopdecks.tcl` (the VCO procedures): `signoff sim signoff/katydid.toml spur --corner
tt` on that tree (6e51f31's bench) printed ref_dbc -115.418, every line of its log the same as the same run on
main at d81d4d3 (-115.418; 2.30 and 2.93 core-minutes). doc/notes/spur.md's -115.445 is of 7d45de9: the pump's
open-loop charge has moved since (-7.357 / +6.238 fC a cycle at 0 / -100 ps, against -7.350 / +6.244).

## The transistor run from the first divider edge, and one lock-point solve

What the transistor run spends (a 40 ns run of the tt deck of 3026f08 with `rusage all`): 10063 accepted
points, every one at the 3.9973 ps largest step (50 a VCO cycle), 29 rejected; 3.43 Newton iterations a
point; 4202 equations; device load 68 % of the analysis time, factor and solve 19 %. The tolerances do not
move the iterations (20 ns runs: abstol 1e-10, reltol 2e-3, vntol 1e-5 gave 3.37, 3.31 and 3.32 a point
against 3.42; none kept), nor do the bridges and the MASH's d_cosim, which sit on FDIV and RSTN only (all of
them taken out: 3.40). The cost is the points times the devices, so the cut is in the simulated time:
- **The start** (`loopdecks::transistor_loop`, `benches/loop/closed.sp`, `tb/mash2_cosim.sv`): the divider is
  released at 5 ns, not 12 (from its kick the VCO swings 1.17 Vpp by 5 ns and 1.164 from 10 ns on; its
  varactor gates settle for about 20 ns more, below), and REF aligns on FDIV edge 1, not 4. The MASH takes three clocks at the
  run's start instead (d_cosim's SKIP), so from the aligned edge on every cycle has the modulus it had
  before, and the model from the step state clocks its MASH 3 + j times (FDIV edge 11, 14 clocks, at every
  corner, as before). The aligned edge comes at 11.1 ns instead of 47.0.
- **The end**: 1 ns after the last delayed REF edge (release, the divider's latency from the dividers deck,
  21 REF cycles and the step), not nalign + 21 REF cycles after release and 3 ns more: 222.9 ns instead of 265 at tt, 55.9 k points instead of
  66.3 k (0.84).
- **The dividers deck** stops after its first whole cycle (24 ns instead of 35; 9315d9a) and reads the
  modulus there: 23.999, 23.994 and 23.998 at P 8 at tt, ss_hot and ff_cold (the latency, CK_MMD to FDIV and
  REF buffer times are read on the same edges as before and are the same).
- Not kept (design notes): device bypass (`bypass=1`), a fifth off the device load, moved the transistors'
  VCO by 20 ppm against its tuning runs and step_error_pct from 2.720 to 3.214 at tt. KLU in the transistor
  deck took Sparse 1.3's Newton steps up to round-off in half its factor and solve time (the 223 ns deck at
  tt: 54 s and 17 s, against 101 s and 37 s on Sparse in the bypass run; tt and ss_hot the same figures to
  four digits), but stopped the run at ff_cold on the divider's release (9315d9a);
  d492d6b took it out again.

**One lock-point solve**: `loopdecks::lock_point` (calibration at band 8 from AMP_START, band search, calibration
in the chosen band, verify races, the band's five tuning points, the cubic, VLOCK and KVCO there, the
table's ICP code) serves both benches; the loop bench collects its dividers deck, started beside the band
search, before the tuning runs (a script argument), so two runs at most go at once. The spur bench runs the
same decks as before, one each: ref_dbc -115.418 at tt as at 3026f08 (and at d81d4d3), -124.948 at ss_hot
and -110.212 at ff_cold (-124.9 and -110.2 in the clean-clone CI run of c0a0759). Its core-minutes went
with the load, 1.87 at tt beside a load of 4..6 and 3.8..4.3 beside 10..11 (2.30..2.93 at d81d4d3).

Runs, each `/usr/bin/time -v signoff sim signoff/katydid.toml BENCH --corner C`, one bench at a time beside
other work on the machine (its load average, sampled during the run, in brackets):

| run | corner | wall (min) | core (min) | transistor run | pfd_error_ns | power_mw | step_error_pct |
|---|---|---|---|---|---|---|---|
| before, 3026f08 (load 6..11) | tt | 12.4 | 12.3 | 11.2 min | 0.585138 | 16.6234 | 2.72398 |
| start and end cut, Sparse (1aaff65, load 8..9, a second 223 ns deck beside it) | tt | 13.0 | 13.2 | 11.8 min | 0.583243 | 16.6236 | 2.71952 |
| start and end cut, bypass (not kept; load 7..8, a second 223 ns deck beside it) | tt | 14.0 | 15.1 | | 0.583731 | 16.6311 | 3.21366 |
| start and end cut, KLU (not kept; 9315d9a, load 7..8) | ss_hot | 12.6 | 12.5 | 11.1 min | 0.564235 | 14.3028 | 1.77742 |
| start and end cut, KLU (not kept; 9315d9a, load 12..16) | tt | 16.4 | 14.8 | 14.6 min | 0.583243 | 16.6236 | 2.71945 |
| start and end cut, KLU (not kept; 9315d9a) | ff_cold | | | stopped at 5.05 ns | | | |
| start and end cut, Sparse (d492d6b, load 10..12, another loop bench at ff_cold beside it) | ff_cold | 24.9 | 23.7 | 22.4 min | 0.585079 | 19.1025 | 4.07088 |
| start and end cut, Sparse (d492d6b, load 5..11) | ss_hot | 21.2 | 21.4 | 18.4 min | 0.564235 | 14.3028 | 1.77742 |
| spur, 1aaff65 (load 4..6) | tt | 1.6 | 1.87 | | ref_dbc -115.418 | | |
| spur, d492d6b (load 10..11) | tt | 3.7 | 4.12 | | ref_dbc -115.418 | | |
| spur, d492d6b (load 10..11) | ss_hot | 3.5 | 3.79 | | ref_dbc -124.948 | | |
| spur, d492d6b (load 10..11) | ff_cold | 3.8 | 4.26 | | ref_dbc -110.212 | | |

At 5c80fd1 the three corners read 0.585138 / 0.568828 / 0.585789 ns, 16.6234 / 14.3027 / 19.1023 mW and
2.72398 / 1.8303 / 4.0442 %. pfd_error_ns moves by -1.9 ps at tt, -4.6 ps at ss_hot and -0.7 ps at ff_cold: the same MASH pattern (DIV - REF at tt
+0.4216, +0.0994, +0.5832 ... ns against +0.4230, +0.1011, +0.5851), each cycle 1.9 ps earlier at tt. The
first locked cycle is that much shorter (10483.1 ps from the aligned FDIV edge to the next against 10485.0,
the next four within 0.3 ps of the run before): 180 ppm of VCO frequency, the varactor gates still
settling from the kick 11 ns in (design notes, "The varactor gates drifted for 100 ns": 0.019 % between 10
and 83 ns). power_mw moves by 0.0002 mW at tt and ff_cold, 0.0001 at ss_hot, and step_error_pct by
-0.004, -0.053 and +0.027 points. Every row the bench feeds stays
met.

The core-minutes moved with the machine's load more than with the bench: at tt the cut bench took 13.2
core-minutes beside a load of 8..9 and a second deck, the uncut one 12.3 beside 6..11; at ff_cold 23.7
beside another loop bench (17.4 at 5c80fd1). What the cut is worth on one machine is the simulated time:
222.9 ns instead of 265, 0.84 of the points, each as costly as before, in a transistor run that was 89 % of
the bench (tt, 3026f08); with the dividers deck's 11 ns, about 0.86 of the bench, about 10.5 core-minutes at
tt at the rate of the 3026f08 run against 12.3. That is above the guide line of 8 a corner, and above 10:
the 210 ns the rows need (ten locked cycles, the step and ten more) are 0.94 of what is simulated now, at 50
points a VCO cycle over the whole pll_top, and no solver option that keeps the figures moved the Newton
iterations or the device load (bypass and KLU above).

## What was not cut, and why

- **KLU as the matrix solver** (ngspice's default here is Sparse 1.3): on the loop's 11 ns chain deck (the
  whole pll_top) it read band 8 at tt at 4849.3230 MHz against 4849.3228 MHz in 30.9 s against 37.2 s of
  core time, but at ss_hot on the extracted divider it aborted a band-15 chain run on its first step
  (design notes, "Cost"), which Sparse ran; on the VCO deck it saved 2 %, on the model's tank deck nothing
  (13.8 s against 13.2 s, the same figures to six digits). Every deck keeps Sparse 1.3.
- **vco bench, the search's trials**: each trial still starts from its own operating point and waits for
  REF - ENVS to settle enough for its one clock, up to 17.7 ns near the threshold (the transient bench of
  d81d4d3 stepped AMP every 20 ns in one transient: at 15 ns band 7 flagged AMP_ERR at ss_hot; the logic
  waits 220 ns a trial). Presetting the detector's nodes and the tank's common mode at their settled values
  moved REF - ENVS only about 5 ns earlier (design notes, "The search's trials set the vco bench's floor").
  The VTUNE holds of the transient bench (10..12 ns) are gone: each window point is its own run from its
  operating point with the varactor gates' charge set right, f read from 4.1 ns.
- **model bench**: its tank points are 10 ns runs from their own operating points; its cold starts are event-bound
  (edges through d_cosim for about 31 us a run: the VCO's edge clock now runs at half the I rate with the
  divider counting both edges, 9.0 s of core time a cold start against 11.1 at the I rate, the same locks,
  doc/notes/model.md; at tt 33 cold starts took 141 s side by side two at once, the transistor runs and fit
  367 s, 14.6 core-minutes in all on a loaded machine, the tree of 73f6fb0). Under the planted amp fault the TGT 7
  cold start calibrates without AMP_ERR and stops on BAND_ERR at 32 us (ss_hot, CI of b9bb446), about
  where the LOs stop after LOCK, so no long run is left to cut there: the fault's three corners cost what
  the model bench costs.

## The model bench at the divided rate, with its own VCO noise (6a7e8cb)

- **Cold starts**: the divider's edges now come from a d_osc at f_I / D (doc/notes/model.md), no net at the
  I rate. Channel 26 transmit at tt, alone: 149.5 k time points and 6.8 s of core time, against 135.4 k and
  5.7 s for the half-rate edge clock of 3026f08 (the same fit; the same band, code, lock time, VTUNE within
  0.1 mV). The I-rate edges were never the cost: the old deck's first 4 us (edges at 1.2 GHz, no REF-rate
  activity but the logic's) took 2649 points a microsecond in both decks. A cold start is bound by the
  REF-rate events: REF, REF_DLY, FDIV, FDIV_DLY, UP, DN and the reset each make a breakpoint, after which
  ngspice restarts from a sub-picosecond step and doubles it back to the 0.5 ns maximum, about 47 points a
  REF cycle; the divider's rate changes on FDIV edges add about 10 % in the races. A 1 ns maximum step took
  18 % off (no time reversal in that run, but 2 ns and 5 ns reversed time by up to 1.6 ns), and `minbreak`
  moved the lock (design notes); neither was kept. 33 cold starts took 127..186 s of wall time two at once.
- **The VCO's noise at the lock points**: six 72 ns transients (three points, reference and kicked) and
  three `.noise` decks of under 2 s, 111..163 s of wall time two at once, about 4 core-minutes.
- **The bench**: 17.3 core-minutes at tt, 21.2 at ss_hot and 26.7 at ff_cold (10.6, 14.5 and 18.4 min of wall
  time, the machine at a load of 10..14), against 11.2 at tt for 3026f08 on the same machine that day (7.5 min). The transistor runs and
  the fit were not cut (366 s of wall time at tt): the guide line of 8 core-minutes and the task's 6 are not
  met.
- **Under the planted amp fault** (tests/faults/amp_tgt7_decode.patch on a copy of 4a04f65, tt):
  amp_error_flag = 0, the fault caught; the TGT 7 search finds a code, its cold start runs to the scheduled
  110 us without AMP_ERR or BAND_ERR, and the bench took 31.9 core-minutes (23.2 min of wall time at a load
  of 10..14; 32 of 32 LOs locked truly).

## The loop bench's runs, before and after the cut

Each `signoff sim signoff/katydid.toml loop --corner C` (the schematic-divider runs through a copy of
`signoff/katydid.toml` without div2's layout key), alone but on a machine other runs held at
a load of 4..10; figures pfd_error_ns / power_mw / step_error_pct. CI is the clean-clone run of b9bb446.

| run | corner | divider | wall (min) | core (min) | pfd_error_ns | power_mw | step_error_pct |
|---|---|---|---|---|---|---|---|
| CI of b9bb446 (in the whole run) | tt | schematic | 29 | | 0.5806 | 16.758 | 5.162 |
| CI of b9bb446 | ss_hot | schematic | 29 | | 0.5667 | 14.284 | 3.766 |
| CI of b9bb446 | ff_cold | schematic | 29 | | 0.5930 | 19.034 | 5.930 |
| before (bf8a39c), step after 10 | tt | schematic | 18.3 | 32.5 | 0.580615 | 16.7578 | 5.16152 |
| step after 1 (KLU in chain, closed) | tt | schematic | 11.0 | 17.5 | 0.580726 | 16.7578 | 10.5426 |
| step after 5 (KLU in chain, closed) | tt | schematic | 11.4 | 19.1 | 0.580726 | 16.7578 | 5.11897 |
| step after 5, as landed (a10ed92..4d7f539) | ss_hot | schematic | 16.4 | 27.3 | 0.56669 | 14.2845 | 4.0777 |
| step after 5, as landed | ff_cold | schematic | 16.5 | 26.8 | 0.59302 | 19.0343 | 5.85265 |
| step after 5 (KLU in chain, closed) | tt | extracted | 15.3 | 26.1 | 0.588126 | 16.762 | 5.67604 |
| step after 5, as landed | ss_hot | extracted | 18.9 | 31.0 | 0.569476 | 14.2992 | 6.49435 |

Every row the loop bench feeds stays met: lock_ch26 and lock_ch26_tt (at most 1 ns), model_phase_step (at
most 20 %), power_locked (at most 22 mW at tt). The schematic runs agree with the CI's to 0.1 ps in
pfd_error and 0.01 mW in power; step_error_pct moved by -0.04, +0.31 and -0.08 points. The transistor runs
simulate 215 ns instead of 265 (0.81 of the time); without KLU the bench at tt is about 15 min of wall time
and 27 core-minutes alone, against 18.3 and 32.5 (from the two transistor runs' 13.5 min at 265 ns and
the block measurements' 5.1 min less one chain run; not a separate run).

## The whole run

vco and model benches are unchanged (the solver merge gives the model's fits bit for bit), so their
times stay: vco 12 min alone at a corner with two runs at once (F11's table), 18.4 min at tt on the
extracted divider on the shared machine (a `signoff sim ... vco --corner tt` of the layout's
branch, from its folder's file times); model 8.5..9.2 min, 14..16 core-minutes. The alone figures add up to
the CI's 283 core-minutes (loop 32.5 x 3, vco about 24 x 3, model 15 x 3 and the amp fault's model runs
15 x 3, the block decks about 20 at three corners from the crossing-corner pass in `doc/notes/corners.md`,
the rtl bench twice and the netlists about 4). The loop's cut saves about 5.5 core-minutes a corner, 16
in all. Estimate for the next whole run: 283 - 16 = 267 core-minutes for what the run of b9bb446 held, plus the extracted divider (the loop bench at ss_hot took 31.0 core-minutes
extracted against 27.3 on the schematic: about +10 % on the vco, loop and model benches, some 20 more),
plus the quadrature benches (iq: 30 samples of about 5 s and three corners, about 3 core-minutes; monitor,
selftest and signoff/div2.toml: not timed here): about 290 core-minutes, over the 250 budget.

## The rows on the extracted divider

With div2's layout key (df9ab91 on), `signoff sim signoff/katydid.toml BENCH --corner C` in this worktree;
each row's limit in brackets. The circuits moved under these runs: the loop runs at tt and ss_hot had the
first lo_buf, the later ones the redesigned lo_buf and the iq_monitor block in pll_top (f77b831, 22f541a).

| bench, corner | figures | rows |
|---|---|---|
| loop, tt (step after 5, KLU in chain and closed decks; first lo_buf) | pfd_error 0.588126 ns, power 16.762 mW, step_error 5.676 % | lock_ch26_tt, lock_ch26 [1 ns], power_locked [22 mW], model_phase_step [20 %]: met |
| loop, ss_hot (as landed; first lo_buf) | pfd_error 0.569476 ns, power 14.2992 mW, step_error 6.494 % (band 15, VTUNE 1.058 V) | met |
| vco, ss_hot (bench unchanged; one run at a time) | f_min 4.2872 GHz [at most 4.78], f_max 4.9900 GHz [at least 4.98], overlap 0.427..0.460 [0.3334], vpp 1.023..1.207 V [1.0..1.4], AMP_ERR in no band, TGT 7 reached in none | met; f_max 10 MHz above its limit (26 MHz on the schematic in the CI of b9bb446) |
| model, tt (redesigned lo_buf, iq_monitor) | lock_time 29.31 us for all 32 LOs (32 true locks) [100 us], amp_error_flag 1 [1] | met |

The vco bench at ss_hot took 30.4 min of wall time and 29.0 core-minutes with one run at a time (the
machine was shared); the model bench at tt 9.3 min and 15.4 core-minutes (its jitter row is on the pending
list, so `signoff sim` exits 1 on it).

**Not finished: the loop bench at ff_cold on the redesigned lo_buf with the iq_monitor in pll_top.**
`signoff sim signoff/katydid.toml loop --corner ff_cold` (extracted divider, tree of 476478d) hit the bench's
40 min time-out in its transistor runs (started 32 min in; at tt on the first lo_buf they took 9.9 min).
Its 11 ns chain decks took 86.5 s on average against 32..36 s at tt and ss_hot before f77b831 and 22f541a.
Band 8's chain deck at ff_cold, run again with and without the xmon line of pll_top, spent its first
minutes in the operating point with gmin and source stepping both failing (stopped at 08:00; not
resolved). As it stands the whole run would time out in the loop bench at ff_cold.

**The monitor in pll_top on the first lo_buf, ff_cold.** `signoff sim signoff/katydid.toml
loop --corner ff_cold --out build/out-mon` in a worktree of 6e4c5ee with the monitor's xmon line and its
wire loads put back into `spice/pll_top.spice` (off in lock, as before 5c6afd2): the operating point
converged and the bench finished, pfd_error 0.566446 ns, power 19.573 mW, step_error 6.909 %, all met. It
took 26.6 min of wall time and 44.7 core-minutes on a machine other runs held at a load of 5..8; the loop
bench in the CI run of b9bb446 (schematic divider, no monitor) took 29..35 min of wall time a corner side by
side with the rest, against a 40 min time-out. With the monitor's 354 transistors in every chain, tuning and
transistor deck the whole run's loop bench would come near that time-out, so the monitor stays out of the
loop deck (`signoff/pending`, iq_monitor); its ~12 fF a line of gate load, off in lock, is carried by the
selftest deck.

## The pn bench and the noise budget

`signoff sim signoff/katydid.toml pn --corner C` (ece2c98), alone: 69 s wall and 2.2 core-minutes at tt,
67 s and 2.0 at ss_hot, 70 s and 2.2 at ff_cold (about ten 10 ns runs for the band and code, two 128 ns ISF
transients side by side, one `.noise` deck of about 1 s). The model bench with the noise budget (1f1649c):
9.7 min and 17.0 core-minutes at tt, 9.0 and 15.7 at ss_hot, 10.3 and 17.2 at ff_cold; the budget itself
adds 16 `.noise` analyses to the pump deck (2.6 s the deck at tt) and one Python run (about 0.5 s). The whole
run gains the pn bench: about 6.4 core-minutes over three corners (`doc/notes/noise.md`).

## The vco bench in short runs

The transient bench (one 265 ns transient a band, at commit d81d4d3) simulated 16 x 265 + 110 ns a corner
at about 0.4 s of core time a nanosecond on this loaded machine: 24..32 core-minutes a corner. Its bridges
and d_cosim cost little here; the simulated time is the cost. The short-run bench (`benches/vco.tcl`,
`doc/notes/vco.md`) starts every measurement from its own operating point and keeps each transient as
short as the measurement allows: the TGT 7 check 8.7 ns, AMP_START 10.5 ns, a trial 7.2..18.7 ns (ended
as soon as REF - ENVS is settled enough for the one comparator clock), the check 11.2..18.7 ns, each
VTUNE point 15 ns (f from 10 ns, where f is within 0.4..0.6 MHz of its settled value), about 150 ns a
band, and one ngspice run a band (each run spends about 1 s reading the netlist; one run a measurement,
225 a corner, cost 24.3 core-minutes at tt in bd7edaf).

Each `/usr/bin/time -v signoff sim signoff/katydid.toml vco --corner C`, alone (two ngspice runs at once),
the machine's load 3..8 from other runs on it:

| commit | bench | corner | wall (min) | core (min) |
|---|---|---|---|---|
| 0844377 (CI) and earlier | transient | each | 12..30 | about 24..32 |
| bd7edaf | short runs, one ngspice run a measurement | tt | 12.5 | 24.3 |
| c59e6fc | one run a band, comparator clocked every 2 ns | tt | 8.4 | 14.1 |
| 5703960 | one clock a trial, trials to 13.7 ns | tt | 9.8 | 16.0 |
| 5703960 | one clock a trial, trials to 13.7 ns | ss_hot | 8.8 | 15.2 |
| 40f5918 (bench of 6e209fd) | final: one clock a trial, trials to 17.7 ns, two runs at once | ss_hot | 11.3 | 19.8 |
| 40f5918 (bench of 6e209fd) | final: one clock a trial, trials to 17.7 ns, one run at a time, beside ff_cold | tt | 23.0 | 21.7 |
| 40f5918 (bench of 6e209fd) | final: one clock a trial, trials to 17.7 ns, one run at a time, beside tt | ff_cold | 22.4 | 21.1 |

The final bench simulates about 150..170 ns a band (trials near the threshold run to 18.7 ns, most at
ss_hot), about 2.6 us a corner against 4.35 us; at the machine's load (3..8) that is 19.8..21.7
core-minutes, a cut of about a quarter to a third, and the whole run's three corners save some 15..30
core-minutes, not the 60 the plan needs from this bench. Same run at the same load matters: 5703960 at tt
(trials to 13.7 ns) took 16.0 core-minutes with two runs at once, 40f5918 at tt 21.7 one at a time beside
the ff_cold run.

What that bench could not lose then (the settled short runs below took out the 10 ns reads, two of the five
VTUNE points and the check runs): 16 bands x 14 measurements, each at least the oscillator's start (about
5 ns from the kick), the detector's build-up (up to 17 ns at ss_hot near the threshold) or the varactor
ladder's settling (f within 0.6 MHz after 10 ns) plus 20 cycles, at about 0.3..0.4 s of core time a
nanosecond (163 transistors at 50 steps a cycle, three Newton iterations a step).

## The vco bench in settled short runs

The bench of 1806e19 (`benches/vco.tcl`, `doc/notes/vco.md`) simulates, a band at tt: the TGT 7 check
8.8 ns; AMP_START 9.1 ns; the six trials 49.7 ns (a 1 read from 3.7 ns, clocks every nanosecond from
5.7 ns, a 0 also from the margin's own fall, each trial ended at its reading; the check is its trial's
run, not a run of its own); the window's centre, TUNE_LO and TUNE_HI 9.1 ns each (f from 4.1 ns with the
varactor gates' charge set right, against five points of 15 ns read from 10 ns); DET_EN 1 at the centre in
bands 0, 7 and 15; the settling check once (61 + 9.1 ns): about 1.6 us a corner against 2.7 us at 40f5918,
in two ngspice runs instead of 17 (each about 1 s reading the netlist).

Where a nanosecond goes (10 ns of band 0 at tt, DET_EN 1, one run alone, ngspice's `rusage all`): 2522 time
points at 3.9973 ps (none rejected), 3.1 Newton iterations a point, 3.0 s, 2.2 s of it loading the devices;
without div2 1.7 s, without amp_reader 2.0 s: the extracted div2 (44 transistors, 112 capacitors) is 43 %
of the time, amp_reader 33 %, the VCO and coil 24 %. reltol 2e-3, vntol 1e-5 with abstol 1e-10, and chgtol
changed neither the points nor the iterations; `option bypass=1` saved 10 % and moved f by 10 kHz, and was
not kept (a decision at the threshold turns on tenths of a millivolt).

Band 0's deck at tt, run alone beside the other's (load about 7): 64.3 core-seconds for the bench of
40f5918 (164 ns), 40.4 for this bench's first cut (82e27fa, 99 ns).

Each `VCO_BENCH_JOBS=1 /usr/bin/time -v signoff sim signoff/katydid.toml vco --corner C`:

| corner | ngspice runs at once | load | wall (min) | core (min) |
|---|---|---|---|---|
| tt (f6d27b0, f window 4.8 ns) | 1, beside ss_hot | 7..16 | 17.3 | 7.8 |
| ss_hot (1806e19) | 1, beside ff_cold | 7..16 | 21.5 | 10.6 |
| ff_cold (1806e19) | 1, beside ss_hot | 7..16 | 18.0 | 9.3 |
| tt (1806e19) | 1, beside ss_hot, then alone | 7..11 | 19.1 | 9.4 |
| ff_cold (8411749, each run waited for) | 2 | 10..16 | 16.0 | 26.6 |

The core times of 1806e19 and f6d27b0 are short: the bench started each ngspice run in the background
(`exec ... &`) and never waited for it, so `/usr/bin/time` counted only the runs that Tcl reaped when it
started the next one; with two runs a corner, one at a time, the second run's time is missing (a test: a
3 s shell loop started that way and polled to its end counts 0.00 s; with one `exec true` after it, 3.19 s).
The bench of 40f5918 lost its last one or two runs of 17 a corner the same way, so its 19.8..21.7 and the
whole runs' totals before 8411749 are low by about that. 8411749 runs each through a pipe and closes it when
the run ends: the ff_cold run above, two at once on a machine at a load of 10..16, counted 26.6
core-minutes; its wall time (16.0 min with two at once) says the bench costs about what 40f5918's did, not the
half that the short counts suggested. With the replica array in amp_reader (204d241) every time point of the
deck also carries the replica's 62 devices.
What is left is 1.6 us of the whole deck at 50 steps a cycle: half of it the six trials (physics: the
detector's 2.4 ns settling from about +140 mV, 17.7 ns for a decision at the threshold), a fifth the
window's three f runs, and the rest the TGT 7 check, AMP_START and the settling check; a nanosecond costs
0.3..0.45 core-seconds here, 43 % of it in the extracted divider. The runs' core time moves with the
machine's load: band 0's deck at tt took 37..40 core-seconds alone and about 55 inside these runs.

## The whole run of c0a0759

The clean-clone `.ci/run` of c0a0759 (empty HOME, `/usr/bin/time -v`), with the vco bench in short runs, the
loop bench's one transistor run, the model's cold starts at half the I rate and the logic benches run once
(as signoff's rtl bench; `make test` ran them a second time before): 38.2 min of wall time and 235.5
core-minutes (13613 s user, 517 s system), against 54.1 min and 329 core-minutes for 0844377. `signoff run
signoff/katydid.toml`: spec stage 1696 s (28.3 min), fault stage 565 s (the amp fault's model bench at three
corners 9.4 min, the logic fault's rtl bench 1.5 min); crossings and div2's own configuration about 1 min.

Wall time of each bench inside that run (from its run folder's file times; all benches side by side on 8
cores), tt / ss_hot / ff_cold: loop 24.2 / 23.7 / 25.1 min (the critical path), vco 16.3 / 16.5 / 16.3,
model 11.7 / 10.6 / 10.4, flow 9.8, spur 3.1 / 2.9 / 3.7, pn 2.1 / 2.0 / 1.7, rtl 1.7, iq and div2 under a
minute a corner. The figures of every row are those of the runs named in the notes of each bench (loop:
`doc/notes/pump.md`; vco: `doc/notes/vco.md`), and every row met before is met.

The clean-clone `.ci/run` of e4d991e (the kit's path from PDK_ROOT only; the same benches), alone on the
machine: exit 0, values.csv equal to c0a0759's, spec stage 1416 s, fault stage 492 s (amp fault 8.2 min),
32.2 min of wall time and 192.6 core-minutes (11097 s user, 457 s system); loop 19.0 / 18.8 / 19.8 min, vco
12.1 / 12.4 / 11.8, model 10.3 / 9.3 / 8.9, flow 8.6. The two runs' core time differ by a fifth with the
machine's load (c0a0759's ran beside other work).

Against the plan's 200 core-minutes, which hold the monitor's 30 samples and the self-test's 21 cases too
(about 65 more at the plan's rates), the run is over: the loop (13.5..18.9 core-minutes a corner against 8),
vco (19.8..21.7 against 5), model (about 13..16 against 8, and three more runs under the amp fault) and flow
(about 18 against 12) benches are over their guide lines (`signoff/pending`, cost-whole-run).

## The amperr and tgt7 benches (06cf6ac)

`signoff sim signoff/katydid.toml BENCH --corner C` under `/usr/bin/time -v`, one bench at a time, 06cf6ac,
core-minutes (user + system) tt / ss_hot / ff_cold:
- tgt7 (one tank, 34 ns): 0.28 / 0.30 / 0.32 (guide 1.5); margin_mv 323.5 / 370.4 / 264.4.
- amperr (band 8: the TGT 3 search beside a four-code swing deck, two runs at once, then a cold start of
  about 3.6 us of the model, 1 s): 1.14 / 1.17 / 1.23, about a minute of wall time (guide 2); amp_error_flag 1.
- amperr under the planted amp fault (the TGT 7 search follows, six more runs in turn): 2.29 / 2.24 / 2.40,
  2.0 / 2.1 / 2.2 min of wall time, amp_error_flag 0; the fault stage's rerun of its row is about 6 min of wall
  time where the model bench's took 35 (CI of fe66187). Not measured inside a whole run.
- model at tt without its TGT 7 cold start: 25.9 core-minutes, 15.1 min of wall time (06cf6ac); the bench
  before the change, on a copy of 25567f4 on the same loaded machine an hour earlier, 20.1 and 11.5. The TGT 7
  run was one cold start to 5.7 us among 33, so the difference is the machine's load; the 32 lock_time_us and
  32 jitter_ps values of the two runs are equal, digit for digit.
- amp at tt with one AMP_HI value an echo: 7.1 core-minutes, run.log 81 kB (518be4d).

## The fast monitor's benches and the loop with the monitor (140d914, 10856f1)

`signoff sim ... --corner C` under `/usr/bin/time -v`, beside four or five other runs on the 8 cores:
- selftest, eight cases at 2.403 GHz, two at once: tt 2527 core-s (42.1 core-minutes, 5.3 a case, 22.5 min of
  wall time), 140d914; ss_hot 2019 core-s (33.7, 4.2 a case, 17.5 min); ff_cold 2674 core-s (44.6, 5.6 a
  case, 24.4 min). Guide 0.7 a case.
- monitor, two samples at once at tt: 746 core-s, 6.2 core-minutes a sample (6.3 min of wall time), 140d914.
  Guide 1.6 a sample; 30 samples would be about 186, so the bench is not in the run.
- loop with the monitor off in spice/pll_top.spice, tt: 1856.7 core-s (30.9 core-minutes), 29.7 min of wall
  time, the transistor run 27.3 of them (10856f1, block of be1a0ed). Without the monitor the bench took 12.0
  alone at 328b85d. Guide 18.
- flow with the monitor's LO/16 domain: 1150.6 core-s (19.2 core-minutes), 11.6 min of wall time (140d914).

Where the selftest's time goes: every case is 188 ns of the block at LO resolution with the logic in
d_cosim (bridges on CLK, CMPA, CMPB, CNT_I, CNT_Q and the logic's outputs) and four LO drivers into the mixer
load; the block is about 400 transistors, evaluated at each of the LO's time points.
