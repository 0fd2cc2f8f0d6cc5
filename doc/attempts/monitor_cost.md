# Attempts: the monitor's benches inside the run's budget (monitor_accuracy, selftest rows)

A measurement of the first monitor was 37 REF cycles (370 ns of the block at LO resolution, the logic in
d_cosim); the selftest needs one a case, monitor_accuracy 30 with div2 and lo_buf.

1. **DAC for the ladder, SETTLE 6 -> 3** (the measurement 49 -> 37 cycles): 286 of 601 transistors became a
   39-transistor R-2R DAC; a selftest case at tt 1272 -> 660 core-s.
2. **Where the time goes** (copies of the late5 deck cut to 60 ns, `rusage all`): the case 51.2 core-s; count
   chains removed 22.8; co-simulation removed 26.4; both 12.4; an idle adc_bridge adds half again as many
   points. Gear, Sparse, reltol and a 50 ps step limit gave nothing usable. The run now ends at 440 ns
   (386.6 core-s, D = +48, +6.0 deg).
3. **reltol 3e-3**: 247.9 core-s, the same reading; not adopted on one case (readings sit on mV levels).
4. **The fast block** (979d3b3): four averagers at once, two comparators on LO/16, 16 REF cycles a
   measurement (188 ns a case). 2.0 core-minutes a case in a quiet hour, 4.7 at load 10 (941f48a); 4.2..5.6
   in the selftest runs of 140d914. The monitor bench: 6.2 core-minutes a sample (140d914).

5. **Smooth line sources** (tanh of a sine in place of pulses with breakpoints, late5 at tt on the CI deck of
   adf7286, one run each, two threads): 36184 time points against 50672, 136 against 178 s of analysis, the
   same reading (D = 40). Not adopted: the garbled cases' pulse trains need their own shapes.

6. **trtol** (ngspice sets it to 1 in a deck with XSPICE devices; `set xtrtol`): ff_cold late5 73104 -> 44133
   time points, 922.9 -> 594.7 core-s side by side at 4 (5403d80), every case unchanged at the three corners;
   7 read ff_cold's 5 degree skews as +-4.00; smooth sources read tt's early5 as -5.00. Adopted at 4.

Analysis: the cost is simulated time at LO resolution times the block's ~400 transistors; the plan's 0.7 a
case and 1.6 a sample are not reached. The selftest runs in the sign-off; the monitor bench does not (30
samples about 186 core-minutes; `signoff/pending`, monitor_accuracy).
