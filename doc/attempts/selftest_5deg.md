# Attempts: selftest_late_5deg and selftest_early_5deg (Q 5 degrees late or early reads 3.5..6.5)

Selftest bench (`benches/selftest.tcl`): synthetic lines through lo_buf's drivers into the mixer load and
the monitor, the logic in d_cosim; the row holds at every corner.

1. The first cut (one averager, one comparator on REF, 37 REF cycles): late5 +6.0 deg at tt with the first
   lo_buf drivers, +4.75 with those of f77b831; ss_hot and ff_cold not run (6.5 core-minutes a case).
2. The first fast design (four averagers, one comparator on LO/8, not kept): +7.25 at tt; gain 1.25..1.9.
3. The fast block on LO/16 (140d914): +5.00 / -5.00 at tt, **+7.50 / -7.75 at ss_hot**, +4.50 / -4.50 at
   ff_cold; gain 1.00 / 1.525 / 0.90.

4. The averager's EN switch lvt (n 2/0.15, p 8/0.35 um) and C1 about 50 fF, the TG XOR kept (531594a, not
   kept): +5.75 / -5.75 at tt, +6.00 / -6.00 at ss_hot, +3.75 / -3.75 at ff_cold, all met; open-loop gain
   0.985 / 1.058 / 1.027 (`benches/iqm_open.sp`); settling 19.7 ns at ss_hot. The standard-Vt switch had
   rectified R1's 4.8 GHz ripple current (the averager alone on ideal pulses: 1.49 degrees a degree at
   ss_hot; the XOR pulses on ideal lines read 1.05). Not kept: selftest_garbled failed at ff_cold (qstuck
   VALID 1: the Q count chain ran from a leaking first TSPC stage), I missing read VALID 1 at ff_cold and the
   1.8 GHz LO VALID 1 at tt (the chains' first count at EN races a line edge). Restoring and static phase
   detectors (NAND XOR 1.21 at ss_hot, tri-state XOR 1.29, TG XOR and two inverters 2.3..2.45) and a first
   pulsed SR latch (did not flip) read worse than the TG XOR.

Analysis: a reading averages XOR pulses of about 100 ps; at ss_hot the lines' and the input gates' edges are
100..200 ps, so the pulses become triangles whose area grows faster than their width and the gain rises
(open-loop deck: 1.11 / 1.32 / 0.93); the closed loop adds comparator kickback that differs between the XOR
and XNOR readings at large skew. Next: pulses from the lines' falling (nfet) edges only, an SR latch an edge
pair. The rows stay on `signoff/pending`.
