# Cost of the sign-off run

Core-minutes are user + system of `/usr/bin/time -v`; a bench alone is `signoff sim signoff/katydid.toml BENCH
--corner C` on a shared machine, good to perhaps 20 %. Budget (F11, F23, F27): 200 core-minutes
for the whole `.ci/run` with the monitor's 30 samples and the self-test's cases; not met
(`doc/attempts/cost.md`, `signoff/pending` cost-whole-run).

## The whole run

Clean-clone `.ci/run` of 670b6b6 (empty HOME, `signoff run -j 8`): exit 0, spec stage 3063 s, fault stage
239 s (three faults caught), `make test` 3340 s, 55.7 min of wall time, 21369 s user + 637 s system = 366.8
core-minutes (adf7286: 63.5 min, 435.9).

| bench | wall a corner in the run of 670b6b6 (tt / ss_hot / ff_cold) | alone at one corner, core-minutes (guide) |
|---|---|---|
| loop, the monitor off in its top deck | 41.6 / 38.8 / 41.7 min | 26.5 / 24.1 / 28.3 (2b326f8); 21.8 at tt with the first divider (b34a6ac) (18) |
| selftest, eight cases | 25.8 / 24.5 / 26.3 min | 26.2 / 26.1 / 30.2, 3.3..3.8 a case (7a46466) (0.7 a case) |
| monitor (not in the run) | | 6.2 a sample, two at once (140d914) (1.6 a sample) |
| vco | 18.9 / 18.6 / 18.6 min | 12.2 at tt (17e0f84); 17.8 at ss_hot, 15.4 at ff_cold (2b326f8) (5) |
| model | 17.8 / 15.9 / 17.1 min | 12.6 at tt, 14.9 at ff_cold (17e0f84) (8) |
| flow | 9.9 min | 17.8 (8a5973d) (12) |
| iq, 30 samples | | 2.1 with `-j 3` (ea70486) |
| amperr; tgt7 | | 1.14..1.23; 0.28..0.32 (06cf6ac) (2; 1.5) |
| amp_top (tt in the run) | | 19.3 / 21.3 / 21.1 (faa757d, 501bfc8) |
| crossings: vco at ff_hot_lowv; mmd at ff_hot_highv | | 33.8 (22c2866); 5.5 (d7eb25c) |
| spur; pn; rtl | 3.8; 3.4..4.0; | 1.9..2.3; 2.0..2.2; about 2.9 |

## Where the time goes

Simulated time at LO resolution times the devices: the loop's 223 ns of pll_top at 4 ps (10135 points, 3.4
Newton iterations each); the vco's 1.6 us a corner; the selftest's 188 ns of the monitor a case
(`doc/attempts/cost.md`, `doc/attempts/monitor_cost.md`).
