# The I/Q monitor (iq_monitor)

`spice/iq_monitor.spice` over its leaves in `xschem/iq_monitor/` (sizes and their reasons beside the devices),
read by `rtl/iq_mon.sv`. Ports: `LO_IP LO_IN LO_QP LO_QN EN SEL TAPA5..0 TAPB5..0 CLK CMPA CMPB CNT_I CNT_Q VDD
VSS`. Placed on the LO lines in `spice/pll_top.spice`, off (EN low) in lock.

Four readings at once, each with its own XOR path and averager: T0 XOR (A = I, B = Q), T1 XOR (A = Q, B = I),
T2 XNOR (A = I), T3 XNOR (A = Q). SEL 0 puts T0 on comparator A and T1 on B, SEL 1 T2 and T3. With Q e degrees
late an XOR reading is 32 + 2e taps, an XNOR reading 32 - 2e, so D = (TA0 - TA2) + (TB1 - TB3) = 8e, 1/8 degree
a count. Each comparator searches one XOR/XNOR pair, so its offset, its DAC's offset and its kickback drop out;
the A/B swap between the pairs takes out the gates' asymmetry (F8). V(TAP) = VDD (148 + TAP) / 360.

Leaves: iqm_in (x4, NAND2 with EN and two inverters, 12 fF on each line), iqm_xor (x4, eight transmission
gates, each input both steering and passed, not restored), iqm_avg (x4, 20 kohm into 75 fF, an EN switch,
50 kohm into 15 fF, held at MID = VDD/2 while EN = 0), iqm_mux (x2), iqm_dac (x2, 6-bit R-2R of 2.5 kohm
units), iqm_cmp (x2, nfet StrongARM, 1/0.15 um pair, reset while CLK is high), iqm_tff (TSPC chains: CNT_I,
CNT_Q = LO / 64, CLK = LO_IP / 16). About 400 transistors.

## Timing against the logic

The logic launches TAP and SEL on CLK's rise and takes CMPA, CMPB on the next rise; the comparators decide on
CLK's fall (3.2 ns at 2.48 GHz). A 32-tap DAC step settles to a quarter tap in 0.43 / 0.34 / 0.26 ns (ss_hot /
tt / ff_cold); a SEL step in 1.10 / 0.15 / 0.11 ns (`benches/iqm_open.sp`, 3effce8), so the logic skips the
decision after each SEL step (bad89a6). TAP then has 1.0 ns at ss_hot for the DAC's 0.43.

## Figures

Open loop, `benches/iqm_open.sp` (five blocks at Q -5, -1, 0, +1, +5 degrees, 2.403 GHz, ideal pulses through
lo_buf_drv into 171 fF, fixed SEL and TAP), 979d3b3: gain 1.11 / 1.32 / 0.93 degrees a degree at tt / ss_hot /
ff_cold (F25 asks 1 +- 0.10); T0 at 0 degrees 32.5 / 48.9 taps; settling from EN 11.7 / 22.0 ns at tt / ss_hot
(21.8 on 3effce8; 13 asked); ripple 1.3..1.6 mV p-p; the DAC's 31 -> 32 step 1.11 / 1.12 taps.

Open loop at tt on 670b6b6 (the lo_buf drivers of the quad merge on the lines): gain 1.036, the decision
(CLK's fall) 3.24 ns after CLK's rise, the 31 -> 63 DAC step 32.02 taps, CMPA 3.79 ns after the rise. The deck
prints gain, settle_ns (T2, T3, on no comparator), settle_cmp_ns (T0, T1, with the kickback), ripple_mv,
cmp_in_pp_mv, clk_ns, clk_first_lo, ckd_ns, vta_31, vta_63, dac_step, tap_q_ns and sel_q_ns (a TAPA or SEL
step to a quarter tap), tap_avail_ns, sel_avail_ns and cmpa_ns.

Selftest bench (`benches/selftest.tcl`, eight cases of 188 ns at 2.403 GHz, synthetic lines through lo_buf's
drivers, the logic in d_cosim; the logic's reset and start one REF cycle each, EN at 22 ns, DONE 160 ns later),
7a46466: +-5 degrees read +-4.50 / +-6.00 / +-4.50 at tt / ss_hot / ff_cold (gain 0.90 / 1.20 / 0.90), 1 degree
+-1.00 / +-1.75 / +-0.75 and never flagged; Q stuck, Q at f/3, I missing and a 1.8 GHz LO invalid at every
corner. It prints selftest.late_deg, early_deg, gain, flags_5deg, flags_1deg, garbled_rejected,
i_missing_rejected, slow_lo_rejected, late1_deg and early1_deg.

Monitor bench (`benches/iq.tcl monitor`, `doc/notes/iq.md`): two samples at tt (140d914), 1.16 and 0.51 deg.

Cost: `doc/notes/cost.md`, `doc/attempts/monitor_cost.md`.

## Open

The reading's gain (selftest 0.90 / 1.20 / 0.90; 1 +- 0.10 asked) and settling at ss_hot (21.8 ns against 13).
An lvt EN switch in the averagers took the open-loop gain to 0.985 / 1.058 / 1.027 but broke the count chains'
start (attempt 4 in `doc/attempts/selftest_5deg.md`).
