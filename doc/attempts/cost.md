# Attempts: the whole sign-off run within budget (cost-whole-run)

The plan's budget (F11, F23, F27): the whole `.ci/run` at most 200 core-minutes with the monitor's 30 samples
(1.6 a sample) and the self-test's cases (0.7 a case), so about 135 without them. Guide lines, core-minutes a
corner: vco 5, loop 8, model 8 (three more runs under the amp fault), spur 2, pn 3; once: flow 12, rtl 2.
Core-minutes are user + system of `/usr/bin/time -v`.

## 1. One transistor run, short vco runs, half-rate model edges (0844377 to e4d991e)
The loop bench's two transistor copies became one run from the model's state; the vco search became short
runs from each operating point; the model's edge clock went to half the I rate; the logic benches ran once.
CI: 329 core-minutes (0844377) down to 192.6 (e4d991e, alone on the machine). Short of 135 by 58.

## 2. Settled vco runs, a shorter loop run, model edges at the divided rate (8411749)
vco: f from 4.1 ns with the gates' charge set, three window points, two runs a corner (1.6 us simulated, not
2.7). loop: 223 ns, not 265 (bypass, KLU not kept). model: edges at f_I / D saved nothing (REF-rate events
bound a cold start); the band pick adds 43 %. CI of 8411749: 70.6 min, 440.7 core-minutes (a loaded machine).

## 3. Lighter model tanks, fewer tuning decks, shorter f windows, `-j 4` (6250c6e, 062ce29)
model 20.1 -> 12.6 core-minutes at tt (lo_buf as its input admittance, 24 tuning points instead of 50); vco
15.0 -> 12.2 (f over 10 cycles); loop 12.0, unchanged. CI of 062ce29: 82.9 min, 289.2 core-minutes, three
faults caught (a 1 ns cold-start step, 6250c6e, had left the amp fault uncaught).

## 4. One lane for the small configurations, fewer trials, trtol, one decision (9442542 to c8e02e4)
The landing run of 99506ef timed out at 7200 s: the crossing configuration ran after katydid's, and up to 14
ngspice runs shared 8 cores. Now: the crossing and div2 configurations in a two-core lane beside katydid's;
patience 2; the vco's search walks from the band before's code (96 -> 40..47 trials a corner, about 25 %);
the selftest at trtol 4 (ff_cold late5 922.9 -> 594.7 core-s side by side); amp_top one decision (21.4 ->
12.7 core-minutes at tt). With each of the vco's two decks run in turn the vco passed 60 min (run of e1614f7,
stopped). The model bench, about 40 core-minutes a corner on a shared machine, is not cut.

## Status
Not met after three attempts. CI of 670b6b6, with the selftest's 24 cases, the monitor in the loop's top
deck, the larger divider and the pre-amplified buffer, without the monitor bench's 30 samples (about 186
more): 55.7 min (within the issue's 60), 366.8 core-minutes (adf7286: 63.5 min, 435.9); the loop bench
38.8..41.7 min a corner, the selftest 24.5..26.3 (`doc/notes/cost.md`).

Analysis: each bench over its line is bound by simulated time at the kit's step, not by solver options
(`doc/notes/cost.md`). What is left is a redesign of the benches: one shared tank
measurement for the vco and model rows (named in the plan, not built), the amplitude decision from the
detector's settled margin, fewer events a REF cycle.
