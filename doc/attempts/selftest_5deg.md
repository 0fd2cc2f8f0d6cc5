# Attempts: selftest_late_5deg and selftest_early_5deg (Q 5 degrees late or early reads 3.5..6.5)

Selftest bench (`benches/selftest.tcl`): synthetic lines through lo_buf's drivers into the mixer load and the
monitor, the logic in d_cosim; the row holds at every corner.

1. The first cut (one averager, one comparator clocked by REF, 37 REF cycles): +6.0 degrees for late5 at tt
   with the first lo_buf drivers, +4.75 with those of f77b831; ss_hot and ff_cold never ran (about 6.5
   core-minutes a case; `doc/attempts/monitor_cost.md`, sections 1..3).
2. The first fast design (four averagers, one comparator on LO/8, not kept): +7.25 at tt, a gain of 1.25..1.9
   over the corners (`doc/attempts/monitor_cost.md`).
3. The fast block on LO/16 (two comparators, four two-section averagers, 140d914): +5.00 / -5.00 at tt,
   **+7.50 / -7.75 at ss_hot**, +4.50 / -4.50 at ff_cold; gain 1.00 / 1.525 / 0.90.

Analysis: each reading averages pulses of about 100 ps (a quarter of an LO period at 2.4 GHz, XOR of two
lines in quadrature); at ss_hot the lines' and the restoring inverters' edges are 100..200 ps, so the pulses
reach the averager as triangles whose area grows faster than their width, and the reading's gain rises with
the skew (`doc/design-notes.md`, the readings' gain at ss_hot). The open-loop deck gives 1.11 / 1.32 / 0.93;
the closed loop adds the comparator's kickback, which is not the same in the XOR and XNOR readings at large
skew. What is left to try: pulses made from the lines' falling (nfet) edges only, an SR latch per edge pair,
so that no node carrying the 100 ps pulses depends on a pfet's rise. The rows stay on `signoff/pending`.
