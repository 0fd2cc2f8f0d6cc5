# Cost of the sign-off run

Core-minutes are user + system of `/usr/bin/time -v`; a bench alone is `signoff sim signoff/katydid.toml BENCH
--corner C` on a machine other runs share, good to perhaps 20 %. Budget (F11, F23, F27): 200 core-minutes
for the whole `.ci/run` with the monitor's 30 samples and the self-test's cases; not met
(`doc/attempts/cost.md`, `signoff/pending` cost-whole-run).

## The whole run

Clean-clone `.ci/run` of adf7286 (empty HOME, `signoff run -j 8`): exit 0, spec stage 3578 s, fault stage
198 s (three faults caught), `make test` 3808 s, 63.5 min of wall time, 25455 s user + 699 s system = 435.9
core-minutes. signoff did not start the benches in the configuration's order: div2 and iq went first, the
model bench and the flow late (the run folders' times), so the flow ended the spec stage alone.

| bench | in the adf7286 run, wall a corner (tt / ss_hot / ff_cold) | alone at one corner, core-minutes (guide) |
|---|---|---|
| loop, the monitor off in its top deck | 51.8 / 50.0 / 53.7 min (transistor runs 46.7 / 45.1 / 48.0) | 21.8 at tt, 21.1 min of wall time at a load of 3..6, the transistor run 20 min (b34a6ac); 30.9 at a load of 10..16 (10856f1); 12.0 without the monitor (328b85d) (18) |
| selftest, eight cases | 32.7 / 26.8 / 35.7 min | 42.1 / 33.7 / 44.6, 4.2..5.6 a case (140d914) (0.7 a case) |
| monitor (not in the run) | | 6.2 a sample, two at once (140d914) (1.6 a sample) |
| vco | | 12.2 at tt (17e0f84); 26.6 at ff_cold at a load of 10..16 (8411749) (5) |
| model | | 12.6 at tt, 14.9 at ff_cold (17e0f84) (8) |
| flow | | 19.2, 11.6 min of wall time (140d914) (12) |
| amperr; tgt7 | 80 / 110 / 105 s; under the amp fault 93 / 102 / 102 s | 1.14..1.23; 0.28..0.32 (06cf6ac) (2; 1.5) |
| spur; pn; iq; rtl | | 1.9..2.3; 2.0..2.2; 3.0 with 30 samples; about 1.4 |

## Where the time goes

- loop: the whole pll_top at 50 steps a VCO cycle for 223 ns (ten locked cycles, the step, ten more): 10135
  time points each 40 ns at 4 ps, 3.4 Newton iterations a point, two thirds of the time loading the devices.
  Tolerances, KLU and device bypass did not move the iterations or moved the figures (`doc/design-notes.md`,
  Cost).
- vco: 1.6 us a corner at 0.3..0.45 core-seconds a nanosecond, half of it the six amplitude trials a band
  (17.7 ns for a decision at the threshold); the extracted div2 is 43 % of a time point, amp_reader 33 %.
- model: the transistor decks, and cold starts bound by the REF-rate events (about 47 points a REF cycle).
- selftest and monitor: 188 ns of the monitor's ~400 transistors at LO resolution a case, the logic in
  d_cosim (`doc/attempts/monitor_cost.md`).
