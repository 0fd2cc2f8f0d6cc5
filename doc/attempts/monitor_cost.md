# Attempts: the monitor's benches inside the run's budget (monitor_accuracy, the five selftest rows)

The rows monitor_accuracy (30 mismatch samples at tt) and selftest_* (seven cases at each of tt, ss_hot and
ff_cold) are measured by benches that exist (`benches/iq.tcl monitor`, `benches/selftest.tcl`) but are not in
`signoff/katydid.toml`: their cost does not fit the whole run's budget (250 core-minutes on 8 cores, 45 min
of wall time; the run without them already took 283 core-minutes, `signoff/pending`, cost-whole-run). One
measurement of the monitor is 37 REF cycles (four readings of SETTLE 3 + six SAR cycles, and the count
window's end, WSTART 4 + WIN 32 + 1), 370 ns of the block at 2.44 GHz, about 900 LO cycles at transistor level
with the logic in d_cosim; the selftest needs 21 such runs, the monitor row 30 more with div2 and lo_buf.

## 1. The DAC in place of the ladder, SETTLE 6 -> 3 (doc/notes/monitor.md)
286 of the block's 601 transistors (the 64-tap ladder, its switches and decoders) became a 39-transistor R-2R
DAC, and SETTLE went from 6 to 3 REF cycles (the measurement from 49 to 37 cycles). One selftest case at tt:
1272 s before, 659.5 s after (`signoff sim ... selftest --corner tt`, two cases at once, load ~8).
Still about 10 min of a core a case: 21 cases are 3.5 core-hours.

## 2. Where the time goes, and the run's end
Debug runs outside the repository: copies of the late5 case deck (`benches/selftest/case.sp`, Q 5 degrees
late) with the tt header signoff writes, its ngspice start-up file (one thread), `build/cells/lo_buf.sp` and
`build/cells/iq_monitor.sp` of main at 5c6afd2 (first-cut lo_buf drivers), cut to 60 ns, one variant a run,
up to eight at once on the shared machine (so times are good to perhaps 30 %; the counts are exact).
`rusage all` after the run gives the counts.

| variant (60 ns) | core s | accepted points | rejected points | iterations |
|---|---|---|---|---|
| the case as it is | 51.2 | 14867 | 4819 | 67853 |
| count chains and dummies removed (CNT_I, CNT_Q to 1 Mohm) | 22.8 | 14419 | 4180 | 63863 |
| the logic's co-simulation removed (EN, TAP, SEL from fixed sources) | 26.4 | 9773 | 0 | 38283 |
| both removed | 12.4 | 9773 | 3 | 36185 |
| both removed, one idle adc_bridge (input on 0 V, output unused) | 24.3 | 14513 | 3919 | |
| the monitor removed (drivers and loads only) | 1.1 | | | |
| Gear in place of trap (a batch in which the case took 73.5 core s) | 83.1 | | | |
| Sparse in place of KLU (the same batch) | 78.4 | | | |
| time step at most 50 ps in place of 10 ps (the same batch) | 59.4 | | | |
| reltol 3e-3 (default 1e-3) | 29.8 | 10151 | 1306 | |

What the table says: the count chains (fourteen TSPC stages running at up to 2.44 GHz) double the cost of an
iteration; any XSPICE element in the deck, even an idle adc_bridge, adds about half again as many time
points and thousands of rejected ones (a lo_buf driver into its 171 fF with one idle adc_bridge, 15 ns:
3533 accepted and 1281 rejected points, against 2451 and 0 without it); trtol 20 and itl4 50 changed neither
count. Solver and method give nothing; a 50 ps step limit saves a fifth but allows 8 points an LO cycle
where this machine's notes ask for 50 a cycle (known-here), so it was not taken. None of the block can go: the chains are the F9 check and
the logic is the product's.

The run's end: DONE rises at ~392 ns since SETTLE 3, so `benches/selftest.tcl` now reads at 435 ns and stops
at 440 ns (it ran to 545 ns). The whole late5 case at 440 ns: 386.6 s of core time (449.9 s wall at load 8..10),
D = +48 (+6.0 degrees), VALID 1, FLAG 1.

## 3. A looser reltol
The same 440 ns late5 deck with reltol 3e-3: 247.9 s of core time (286.3 s wall, same load), D = +48, VALID 1,
FLAG 1: the same reading at 0.64 of the cost. One case is not enough to adopt it (a reading is made of 1/8 degree
steps that sit on the averager's level to a few mV); it would still leave the selftest at about 21 x 4 = 85
core-minutes and the monitor row (div2, lo_buf and the monitor, 30 samples) at several core-hours.

## Analysis
The figure a measurement costs is set by 370 ns of the block at LO resolution: about 6..9 core-minutes a
measurement on this machine, with div2 and lo_buf more. The monitor row needs 30 measurements and the selftest
21: at best about 4 core-hours together, against a run that is already over its 250 core-minutes. A shorter
measurement needs a different block (a faster SAR clock than REF, or the four readings in parallel), not a
different bench. The rows stay on `signoff/pending` with the figures of the runs that were made.

## Figure seen on the way (selftest rows)
With main's first-cut lo_buf drivers, Q 5 degrees late reads +6.0 degrees (D = +48; the late5 runs above);
with the redesigned lo_buf's drivers (f77b831) the bench read +4.75. Both lie in the row's 3.5..6.5.

## 4. The fast block: four averagers at once, two comparators on LO/16 (979d3b3)
A measurement is now 16 REF cycles (EN to DONE 160 ns; a case runs 188 ns with the logic's own reset), where it
was 37. One selftest case at tt: the eight cases of 941f48a took 2261 s of core time (20.2 min, machine load ~10), 4.7 core-minutes a case; late5 and early5 side by side in a quieter hour took 236 s of core time (3 min 57 s of wall time at
a machine load of ~8), about 2.0 core-minutes a case, against 6.5 for the first cut's 440 ns; on the first
version of this block (78656ea) the same pair took 426 s. The block is ~400 transistors (two DACs, two
comparators, four paths and averagers, the chains); the bridges carry only REF, CLK (LO/16), CMPA, CMPB and the
counts. At 2.0 core-minutes the eight cases are 16 core-minutes a corner and 48 for three: the 0.7 a case the
plan asks for is not reached. What is left is the simulated time at LO resolution (188 ns, of which 22 ns before
EN are the logic's own reset and start) times the block's devices; the monitor bench's sample was not run.
