# The I/Q monitor (iq_monitor): the fast block on LO/16

## What the block is
`spice/iq_monitor.spice` over its leaves in `xschem/iq_monitor/` (sizes and their reasons beside the devices),
read by the logic `rtl/iq_mon.sv` through the ports of the SPICE level's header:
`LO_IP LO_IN LO_QP LO_QN EN SEL TAPA5..0 TAPB5..0 CLK CMPA CMPB CNT_I CNT_Q VDD VSS`.

Four readings run at once, each with its own XOR path and averager: T0 XOR (A = I, B = Q), T1 XOR (A = Q,
B = I), T2 XNOR (A = I, B = Q), T3 XNOR (A = Q, B = I). SEL 0 puts T0 on comparator A and T1 on B, SEL 1 T2 on
A and T3 on B. An XOR reading is 32 + 2e taps and an XNOR reading 32 - 2e (Q e degrees late), so
D = (TA0 - TA2) + (TB1 - TB3) = 8e, 1/8 degree a count. Each comparator searches one XOR/XNOR pair, so its
offset, its DAC's offset and its kickback drop out of that pair's difference; the A/B swap between the pairs
takes out the gates' A/B asymmetry (F8).

| part | leaf | sizes and why |
|---|---|---|
| input gates (x4) | iqm_in | NAND2(LO, EN) 6/3 um, inverters 20/8 and 60/20 um: the line restored and inverted, high with EN = 0 |
| XOR paths (x4) | iqm_xor | eight transmission gates n 1 / p 3 um, each input both steering and passed; no restoring stage |
| averagers (x4) | iqm_avg | 20 kohm into 75 fF, an EN switch, 50 kohm into 15 fF; EN = 0 holds them at MID |
| precharge | iqm_mid | MID = VDD/2 from two ~500 kohm res_xhigh_po units, on while EN = 0 (0.9 uA) |
| SEL (x2) | iqm_mux | two transmission gates n 2 / p 4 um a comparator |
| DACs (x2) | iqm_dac | 6-bit R-2R of 2.5 kohm res_high_po_0p69 units, 160/36 um drivers behind 4 um NANDs with EN; VT's impedance 1.78 kohm |
| comparators (x2) | iqm_cmp | nfet StrongARM, 1/0.15 um input pair, NAND SR latch, buffer; clocked by CKD = ID3 OR ID4 (kit or2_1) |
| count chains | iqm_tff | six TSPC stages on LO_IP and on LO_QP (CNT_I, CNT_Q = LO/64), first stages as dummies on LO_IN, LO_QN; CLK from the I chain's fourth stage through a kit buf_2 |

140 subcircuit and device lines (build/cells/iq_monitor.sp); about 400 transistors with the kit cells.

## Figures (open loop and self-test)
`benches/iqm_open.sp`: five copies of the block at Q -5, -1, 0, +1, +5 degrees, 2.403 GHz, ideal pulses through
lo_buf_drv into 171 fF a line, EN at 2 ns, fixed SEL 0 and TAP; run as a plain deck with signoff's corner header
(tt as `signoff sim` writes it; ss_hot and ff_cold the same header with the corner's process, resistor and
capacitor files, temperature and VDD). Levels are means over 24..32 ns. A deck of the XOR paths and averagers
alone (the same lines, no comparators or chains) gave the same gains to 0.01 and served the design loop.

| design (commit) | corner | gain (deg/deg) | T0 at 0 deg (taps) | settle (ns) | ripple (mV p-p) | comparator input (mV p-p) |
|---|---|---|---|---|---|---|
| 5 kohm first section (78656ea) | tt | 1.16 | 16.5 | 12.2 | 100 (kickback, 2/0.3 um pair) | 100 |
| 20 kohm, first input gates (between the two) | tt / ss_hot / ff_cold | 1.06 / 1.64 / 0.89 | 26.4 / 35.1 / 26.5 | 10.3 / 15.0 / 4.6 | 1.2 / 0.6 / 2.5 | 49 / 46 / 55 |
| 979d3b3 | tt | 1.11 | 32.5 | 11.7 | 1.34 | 54 |
| 979d3b3 | ss_hot | 1.32 | 48.9 | 22.0 | 1.55 | 42 |
| 979d3b3 (paths alone) | ff_cold | 0.93 | | | | |

At 979d3b3: CLK 6.64 ns at tt and 6.65 at ss_hot (LO/16 at 2.403 GHz: 6.66), first rise 6.3 and 7.8 LO
periods after EN; the DAC's 31 -> 32 step 1.11 tap at tt and 1.12 at ss_hot; VT within 0.1 tap of its level
4.0 ns after the step, which is the comparator's kickback on VT each CLK cycle, not the ladder; MID 0.89 V.
The settling is T2's and T3's nodes (on no comparator with SEL 0), 100 mV to 1 mV from EN.

Not met: the gain is within 1 +- 0.10 at no corner but ff_cold (F25); the settling at ss_hot is 22 ns against 13
(the logic's first decision comes ~19.4 ns after EN); ss_hot's readings sit 17 taps high, so +5 degrees reads
T0 at 60.9 of 63. Why the gain (doc/design-notes.md, Monitor): the XOR node carries ~100 ps pulses whose edges
are the restored lines' (50..60 ps at tt, ~100 ps rising at ss_hot); where the pulses do not reach the rails
their area grows faster than their width, and the current the averager draws through the gates adds to it.
The next step is a node whose every edge is set by the lines' fast (falling) edges, an SR latch a pair of
edges, with an output stage loaded by the averager alone.

Self-test (benches/selftest.tcl at tt on 941f48a, the design of 979d3b3, run in a clean copy of that commit):
late5 +5.00 and early5 -5.00 degrees (D = +40 / -40), gain 1.00, both flagged; late1 +0.25 and early1 -0.25
(D = +2 / -2), neither flagged; qstuck, qthird, imissing and loslow VALID 0 (garbled_rejected 2,
i_missing_rejected 1, slow_lo_rejected 1); EN to DONE 160.0 ns in every case. The 1 degree cases read a
quarter of their skew where the open loop read +1.33 / -0.90: the closed search loses what the open levels
show near the pair's crossing (comparator kickback that differs between the XOR and the XNOR reading is the
likely cause; not yet shown). That run printed its figures with a `selftest.` prefix, which signoff does not
take (the rows stayed unmeasured); the bench now prints the bare names. ss_hot and ff_cold were not run.

## Timing against the logic
The logic launches TAP and SEL on CLK's rise and its flow (slow library) delivers them at the block's pins up
to 2.2 ns later; it samples CMPA and CMPB on CLK's next rise. The comparators reset while CKD = ID3 OR ID4 is
high and decide when it falls, 12 LO periods (3/4 of CLK's period) after CLK's rise: ID4 toggles on ID3's rise,
so ID3 is high in the first quarter of CLK's period and low in the last. On CLK's own fall (3.2 ns at 2.48 GHz)
TAP and SEL would have had 1.0 ns; a SEL step needs 1.10 ns at ss_hot.

| figure (benches/iqm_open.sp, 2.403 GHz, on 3effce8) | ss_hot | tt | ff_cold |
|---|---|---|---|
| CKD's fall after CLK's rise (the decision), ns | 4.83 | 4.85 | 4.86 |
| CMPA's fall after CLK's rise (2 taps of overdrive at ss_hot), ns | 5.56 | 5.33 | 5.22 |
| 32-tap DAC step (TAPA 31 -> 63, MSB alone) to a quarter tap, ns | 0.43 | 0.34 | 0.26 |
| SEL step (comparator A's input, T0 -> T2, 27 taps at ss_hot) to a quarter tap of T2, ns | 1.10 | 0.15 | 0.11 |
| DAC step read, taps | 32.11 | 32.02 | 31.93 |

Both steps are searched up to the comparators' next decision, whose kickback comes at and after it. The SEL
step is slow at ss_hot because the 15 fF averaged node shares charge with the mux and the comparator's input
and recovers through 50 kohm. With CKD, TAP and SEL have 2.6 ns (4.8 - 2.2) and CMPA is out ~1.1 ns before
CLK's next rise at 2.403 GHz (~1.0 at 2.48).

On 3effce8 the open-loop levels are those of 979d3b3 (gain 1.32 at ss_hot, 1.11 at tt, 0.93 at ff_cold; T2's
settling 21.8, 11.7 and 9.5 ns; comparator A's input 45, 59 and 66 mV p-p). The deck costs 776, 779 and 936
core-s a corner. Self-test at tt on 3effce8: late5 read D = +40 (+5.00 degrees), early5 D = -40 (-5.00), both
VALID 1 and FLAG 1, EN to DONE 160 ns; 389 s for the pair side by side.

## The selftest bench
`benches/selftest.tcl` (command bench, `cell = ["iq_monitor", "lo_buf"]`): eight cases, each one ngspice run of
188 ns in its own folder, two at once, at 2.403 GHz (channel 11 receive: the slowest CLK and the fewest I counts
in the window, 5 of NMIN 5); loslow runs I and Q at 1.8 GHz (3..4 I counts) and prints
selftest.slow_lo_rejected. The logic (tb/iqmon_cosim.sv around rtl/iq_mon.sv, from branch monrtl at f82f595)
sees REF, CLK, CMPA, CMPB, CNT_I and CNT_Q through one adc_bridge: no LO-rate net. selftest.gain is
(late_deg - early_deg) / 10.

## The monitor bench
`benches/iq.tcl monitor` (`[[bench]] monitor`, cells div2, lo_buf, iq_monitor): the iq bench's circuit with the
block and its logic, one measurement a sample, EN to DONE 16 REF cycles; it prints reading_error_deg,
en_done_ns, ripple_mv and ripple_deg (T2's node while SEL = 0, four readings at half the p-p each) and
cmp_input_pp_mv. `signoff sim` takes --samples 0 or 2 and more; no run of it has been made.

## What it costs
One selftest case, 188 ns at 2.403 GHz with the logic in d_cosim: the eight cases at tt on 941f48a took
2261 core-s (20.2 min of wall time, two at once, machine load ~10): 4.7 core-minutes a case; an earlier pair
(late5, early5 at load ~8) took 236 core-s, 2.0 a case; on 78656ea the pair took 426 core-s. The goal is 0.7. The open-loop deck, five blocks for 32 ns: 417..491 core-s a corner.
