# Attempts: the whole sign-off run within 135 core-minutes without the monitor's benches (cost-whole-run)

The plan's budget (`../shared/architecture.md`, Cost; F11, F23): the whole `.ci/run` at most 200 core-minutes,
the monitor's 30 samples (1.6 a sample) and the self-test's 21 cases (0.7 a case) included, so at most 135
without them. Guide lines, core-minutes a corner: vco 5, loop 8, model 8 (which the amplitude fault runs
three more times), spur 2, pn 3, iq 0.2 a sample; once: flow 12, rtl 2, the faults 30.
Core-minutes are user + system of `/usr/bin/time -v`, which counts a child only once it is waited for.

## Attempt 1 (0844377 to e4d991e): one transistor run, short vco runs, half-rate model edges
The loop bench's two transistor copies became one run of 21 REF cycles; the vco bench's transient search
became short runs from each operating point; the model's VCO edge clock went to half the I rate; the logic
benches ran once. Clean-clone `.ci/run`: 329 core-minutes (0844377) to 192.6 (e4d991e, alone on the
machine). Short of 135 by 58; the vco bench's count was also low by its last runs (below).

## Attempt 2 (8411749): settled vco runs, a shorter loop run, model edges at the divided rate
- vco: each f run from its operating point with the varactor gates' charge set right (f read from 4.1 ns
  instead of 10), three window points instead of five, trials ended at their reading, two ngspice runs a
  corner instead of 17: 1.6 us simulated a corner instead of 2.7. Its runs were started in the background
  and never waited for, so the counts of 1806e19 (9.3..10.6 a corner) left out the second run; waited for
  (8411749), ff_cold counted 26.6 core-minutes at a load of 10..16 (`doc/notes/cost.md`).
- loop: the divider released at 5 ns and REF aligned on its first edge, the run ended 1 ns after its last
  REF edge: 223 ns instead of 265 (0.84 of the points). Every point sits at the 4 ps step (50 a VCO cycle)
  with 3.4 Newton iterations; bypass moved the VCO 20 ppm and KLU stopped the ff_cold run, so neither is
  kept. tt on the merged tree: 22.9 core-minutes at a load of 11..16.
- model: the divider model's edges at f_I / D, the VCO's own noise (ISF and .noise at three lock points,
  F23) and the measured filter. The edges at the divided rate saved nothing: a cold start's points come from
  the reference-rate events (about 47 a REF cycle), and a maximum step over 1 ns makes the Icarus interface
  apply inputs late. The band pick (the nearest band) adds seven races, 43 % more time a cold start. tt on
  the merged tree: 30.2 core-minutes at a load of 10..16 (transistor runs and fit about 1000 s, cold starts
  about 600 s, the VCO noise runs about 420 s of core time).
- The replica array in amp_reader adds 62 devices to every deck that holds the detector.
- The whole run: the clean-clone `.ci/run` of 8411749 took 70.6 min of wall time and 440.7 core-minutes
  (25721 s user, 721 s system; spec stage 2814 s, fault stage 1380 s), beside single-bench runs that held the
  machine's load at 10..16 for its first 30 min; single decks ran 1.3..2.6 times their wall time in the run of
  e4d991e (the pump deck, unchanged, 122 s against 86), so part of the rise is the load. Short of 135 by
  more than 300.

## Attempt 3: the model's tank without lo_buf's devices, fewer tuning decks, shorter f windows, fewer runs at once
Each bench alone at tt (`signoff sim`, load 2..5), against the same benches at 328b85d beside each other:
- model: 20.1 to 12.6 core-minutes. The tank decks hold lo_buf as its input admittance at 2.45 GHz (7.5k
  in series with 56f a pin): f within 0.7 MHz and the swing within 0.2 mV of the whole buffer and mixer
  load, in 0.7 of the time. Window ends only in bands 0, 8 and 15; every other band at its centre, which
  sets its C_band (the varactor's terms are shared): 24 tuning points instead of 50; the fit's worst
  miss at them 5.29 MHz against 5.17 at tt, and 18.15 at ff_cold against 21.89, where the worst was band
  14's window top, a point no longer run. ff_cold: 14.9 core-minutes, the same 32 nearest bands and locks,
  jitter 1.33..1.53 ps as in the CI run of 8411749. Cold starts at a 1 ns maximum step took 0.84 of the
  points with the same lock, but under the planted amp fault the TGT 7 cold start at ss_hot made the Icarus
  shim step back 316 ps, over the bench's 0.25 ns bound, and the fault went uncaught (clean-clone CI run of
  6250c6e): the step is 0.5 ns again.
- vco: 15.0 to 12.2 core-minutes. f over 10 cycles in 2.7 ns instead of 20 in 5: f within 0.1 MHz and
  Vpp within 2 mV of the longer window's at every band; f_set_error_mhz 0.100 as before.
- loop: 12.0 core-minutes, unchanged (the transistor run is 10135 time points for each 40 ns at 4 ps, 3.4
  Newton iterations each, two thirds of the time in loading the 739 transistors).
- The whole run: `signoff run -j` half the cores. Benches that run two ngspice at once under signoff's
  default of one bench a core put twice as many runs as cores on the machine, and 16 tank decks at once on
  8 cores took 1.38 times a deck's core time alone (8 at once: 1.00).
Sum of one run a bench at every corner, alone: vco 37, loop 36, model 38 and 38 more under the amp fault,
the rest about 50: near 200. The clean-clone `.ci/run` of 6250c6e (empty HOME; the 1 ns step) took 66.7 min
of wall time and 226.1 core-minutes (13099 s user, 468 s system; spec stage 2256 s, fault stage 1711 s, the
monitor's two design runs beside it from its 55th minute on) and exited 2, the amp fault uncaught as above:
short of 135 by about 90, before the monitor's benches. With the step at 0.5 ns again, the clean-clone
`.ci/run` of 062ce29 (empty HOME; the monitor's design runs beside it for its first 25 min) exited 0 in 82.9
min and 289.2 core-minutes (16728 s user, 624 s system; spec stage 2719 s, fault stage 2218 s, three planted
faults caught). Not met after three attempts; the row stays pending with this figure.

## What is left
The three benches over their lines are each bound by simulated time at the kit's step, not by options: the
vco bench by its six amplitude trials a band (the detector's settling, 17.7 ns a decision near the
threshold), the loop bench by 210 ns of the whole pll_top at 50 steps a VCO cycle, the model bench by its
transistor runs (16 tuning decks, the amplitude search, the swing decks, the dividers and the pump) and by
its cold starts' reference-rate events. Each of these is a redesign of the bench: fewer, shared transistor
decks in the model bench (one ngspice process for the tuning points by `alter`), the amplitude decision from
the detector's settled margin rather than from clocked trials, and fewer events a REF cycle in the cold start.
