katydid-lo design review table
==============================

One line a finding of the plan's reviews (F1..F18 first, cases 1..4 second, F19..F23 third, F24..F27
fourth, then faults found after the release): what failed, the test or run that covers the fix, and its status. "Covered" stands only where that
test or run exists and ran in full. CI is the clean-clone ``.ci/run`` of 670b6b6 unless another run is named.

- **F1** band search one-sided, 1/256 resolution. Test: rtl ``all_los``; model bench. Covered: 32 of 32 true
  locks at every corner (CI).
- **F2** FDIV counted in REF aliases. Test: rtl ``race_*``; flow at 8.5 ns. Covered: worst setup 0.119 ns
  routed (CI).
- **F3** +-1 count lock detector. Test: rtl ``rail``, ``window_gate``, ``fast_0p3``; true locks. Covered:
  lock_time 42.87 us, true locks only (CI).
- **F4** band search at an unnamed amplitude. Test: vco bench. Covered: push and shift printed (1806e19).
- **F5** 43 deg of phase margin. Test: ``model/filter_design.py`` over every band and corner. Covered:
  55.1..58.6 deg with the table's Icp (``doc/notes/pump.md``).
- **F6** sigma-delta noise over its line. Test: noise budget, 32 locks a corner. Covered: jitter 1.53..1.59 /
  1.44..1.57 / 1.31..1.54 ps, estimate (CI).
- **F7** overlap 0.13..0.35 at ss_hot. Test: vco bench, row band_overlap. Covered: 0.557 / 0.414 / 0.578 (CI);
  the plan's 0.5 aim at ss_hot missed.
- **F8** XOR keeps the gate's A/B asymmetry. Test: rtl ``chop_5``; selftest. Covered: ``chop_5`` passes; +-5
  deg reads +-4.50 / +-6.00 / +-4.50 at tt / ss_hot / ff_cold (selftest bench, 7a46466).
- **F9** sequence check passes a stuck Q. Test: rtl ``q_*``, ``i_missing``; selftest_garbled. Covered: garbled
  read invalid at every corner (CI).
- **F10** unreachable target could not be set. Test: amperr, tgt7; rtl ``tgt7``; planted fault. Covered:
  amp_error_flag 1, margin 319.4 / 365.6 / 261.0 mV, fault caught (CI).
- **F11** bench cost. Test: CI log, each bench's core-minutes (``doc/notes/cost.md``). Not met: see F27.
- **F12** LO buffer power low. Test: power_locked and its stretch row; lobuf bench; current by block.
  Covered at tt: 18.39 mW, lo_buf 10.83 of it (CI; its 11.5 mW line met); the stretch row reads 22.16 mW at
  ff_cold (``signoff/pending``).
- **F13** top band's margin at ss_hot left to chance. Test: vco bench at each corner's own window. Covered:
  ss_hot's top band 5.0045 GHz, 24.5 MHz over 4.98 GHz (CI; CF 13.0 um for div2's pull).
- **F14** pump table could only raise Icp. Test: ``model/filter_design.py --table``; cpump bench. Covered: Icp
  x Kvco,I -3.0..+12.9 / -12.1..+2.0 / -9.1..+5.9 % (beta multiplier, f9fdba1).
- **F14b** band step stated as 50 MHz. Test: vco bench band_step_mhz. Covered: 31.2..50.7 MHz (1806e19).
- **F15** one verify race misses a push of either sign. Test: rtl ``push_up``, ``push_down``; the band pick.
  Covered: 32 true locks at every corner (CI).
- **F16** early-divider miss had no FDIV_DLY. Test: rtl ``early_5ns``, ``fast_0p3``; planted fault. Covered:
  fault caught (CI).
- **F17** cold-start budget left out CAL 1 and a re-close. Test: rtl ``reclose``, ``band_err``; model
  lock_time. Covered: 42.87 us (26.23..42.87 at ss_hot) within 51 (CI).
- **F18** divide-by-16 counts in the diagram. Test: rtl at 2.403 GHz; selftest. Covered (CI).
- **case 1** detector blind to an early divider. Test: rtl ``early_5ns``, ``fast_0p3``; planted fault. Covered
  (CI).
- **case 2** signed I/Q error passes the rows. Test: ``tests/cases/iq.test`` iq-3, iq-8. Covered (``make
  tcl-tests``).
- **case 3** channel left outside the window. Test: rtl ``all_los``, pick cases; model bench band lines.
  Covered: nearest band in 32 / 32 / 31 (one within 30 mV) LOs (CI).
- **case 4** monitor counts alias in REF. Test: rtl ``q_stuck``, ``q_third``, ``i_missing`` at 2.403 GHz.
  Covered (``make -s rtl-tests``).
- **spur** no bench for ref_spur. Test: spur bench; no planted fault (``doc/attempts/spur_fault.md``).
  Covered: -115.6 / -113.8 / -114.7 dBc (CI).
- **F19** power lines did not add up to the goal. Test: power_total_mw from the loop's power and the flow's
  power on the lock bench's VCD, in one CI run; the loop deck's current by block. Covered: 18.39 + 1.71 =
  20.10 mW (CI); by block at tt VCO 2.69, div2 3.79, lo_buf 10.83, mmd 0.55, pump 0.41, pfd 0.08, bias 0.03,
  monitor 0.004 mW (CI); the logic's 1.0 mW line is not met.
- **I/Q watch** div2's own sigma and lo_buf's transfer. Test: iq bench, 30 samples. Covered: div2 sigma 0.339
  deg (0206f3b); worst 1.731 (CI).
- **F20** one pole, LO-clocked comparator. Test: two sections precharged at EN; ripple printed; the clock
  sweep. Covered: +5 deg reads +4.50 with the comparators' clock delayed 1, 50, 100, 150 ps (late5, tt, on
  the CI deck of 670b6b6, a block copy with a digital clock delay); ripple 1.2..2.7 mV p-p.
- **F21** count window too short. Test: rtl window cases; selftest_garbled. Covered: ``make rtl-tests`` at
  bad89a6; garbled 2 at every corner (CI).
- **F22** four readings in turn did not fit 16 cycles. Test: rtl EN to VALID; flow's monitor clock. Covered on
  LO/16: 16 REF cycles (d87cc36); setup 0.119, hold 0.0813 ns (CI).
- **F23** cost lines unmeetable; VCO noise from an old table. Test: model bench's VCO noise at its own locks;
  CI total. VCO noise covered (line within 0.04..0.51 dB of the check lock, CI of 8411749); cost not met
  (F27).
- **F24** amp fault reran the longest bench. Test: amperr and tgt7 under the patch. Covered: caught at every
  corner; fault stage 239 s (CI).
- **F25** no gain term in the monitor's accuracy. Test: selftest +-5 deg gain; open-loop deck. Not met: gain
  0.90 / 1.20 / 0.90 (selftest, 7a46466); open loop 1.036 at tt (670b6b6); an lvt averager switch read 0.985 /
  1.058 / 1.027 open loop but broke selftest_garbled at ff_cold (not kept).
- **F26** LO/16 fallback did not fit 16 cycles. Test: rtl EN to VALID; settling at ss_hot; flow. Partly: 16
  cycles, decision after a SEL step skipped (bad89a6), flow met (CI); settling 21.8 ns against 13.
- **F27** cost arithmetic did not reach 200. Test: CI stage times and core-minutes. Partly: 55.7 min within 60;
  366.8 core-minutes against 300 (plan 200) (CI).
- **mmd at ff, 1.89 V, 85 C** divided by P alone. Test: mmd rows at crossing corner ff_hot_highv; loop there.
  Covered: stage-1 clock pFETs on their X nodes (1559e69); 16 + P; lock 0.582 ns (67522f5).
- **pll_top** left the detector and enables unconnected. Test: amp_top bench, rows amp_hi_below, amp_hi_above.
  Covered: 0 / 1 at tt, ss_hot, ff_cold (faa757d, 501bfc8); the rows at tt in CI.
- **Calibrated swing** under 1.0 Vpp at ff, 1.71 V, 85 C. Test: row swing_calibrated_crossings. Covered: the
  offset in the VDD share (2a2403e); 1.047..1.189 Vpp (crossing run of f66af68), 1.114..1.342 at ss_cold.
