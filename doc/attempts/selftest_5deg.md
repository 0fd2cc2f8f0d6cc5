# Attempts: selftest_late_5deg and selftest_early_5deg (Q 5 degrees late or early reads 3.5..6.5)

Selftest bench (`benches/selftest.tcl`): synthetic lines through lo_buf's drivers into the mixer load and
the monitor, the logic in d_cosim; the row holds at every corner.

1. The first cut (one averager, one comparator on REF, 37 REF cycles): late5 +6.0 deg at tt with the first
   lo_buf drivers, +4.75 with those of f77b831; ss_hot and ff_cold not run (6.5 core-minutes a case).
2. The first fast design (four averagers, one comparator on LO/8, not kept): +7.25 at tt; gain 1.25..1.9.
3. The fast block on LO/16 (140d914): +5.00 / -5.00 at tt, **+7.50 / -7.75 at ss_hot**, +4.50 / -4.50 at
   ff_cold; gain 1.00 / 1.525 / 0.90.

Analysis: a reading averages XOR pulses of about 100 ps; at ss_hot the lines' and the input gates' edges are
100..200 ps, so the pulses become triangles whose area grows faster than their width and the gain rises
(open-loop deck: 1.11 / 1.32 / 0.93); the closed loop adds comparator kickback that differs between the XOR
and XNOR readings at large skew. Next: pulses from the lines' falling (nfet) edges only, an SR latch an edge
pair. The rows stay on `signoff/pending`.
