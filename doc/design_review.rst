katydid-lo design review table
==============================

One entry for each finding of the design reviews of the plan (F1 to F18 of the first, F19 to F23 of the third, F24 to F27 of the fourth)
and for each case of the second review: the failing case, its severity, the fix, the test or run that covers
it, and its status. "Covered" stands only where that test or run exists and was run in full; "pending" names what is missing.
Runs are on the schematic netlists (nothing is drawn or extracted yet) unless an entry says otherwise.
Severity: **high** (a row of the specification fails or the loop does not lock), **medium** (a row holds
only by chance or at some corners), **low** (a figure or a document is wrong, no row moves).

The figures named here come from the runs named in ``doc/notes/``, each by its command; the whole
sign-off run's figures are in the README's results table, which names its run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 20 30 17

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - F1
     - Band search resolves 1/256 and decides one-sided: channel 26 transmit keeps a band that reaches the
       channel only outside the window; VTUNE rails.
     - high
     - Race count (MMD released on a REF edge, 256th FDIV edge against 256th REF edge), offset by half a
       band step so the nearest band wins.
     - rtl bench ``all_los`` (32 cold starts: 32 true locks, the nearest band or the other of a near tie)
       and ``race_fast_*``/``race_slow_*`` (``make -s rtl-tests``); model bench: every LO's band and VTUNE
       at lock, each corner (``signoff sim signoff/katydid.toml model --corner C``).
     - covered: rtl bench ``all_los`` passes; model bench (clean-clone CI run of bf08a1c): 32 of 32 LOs truly locked at every corner, each LO's band and VTUNE at lock printed (``doc/notes/model.md``); the transistor loop locks channel 26 transmit in band 11 at 1.017 V (tt), band 15 at 0.883 V (ss_hot), band 5 at 1.066 V (ff_cold), inside each window
   * - F2
     - FDIV counted in the REF domain sees only the alias: the search ends at BAND 0000.
     - high
     - FDIV-domain race counter, one sample at REF's 256th edge, listed crossings (``doc/crossings.md``);
       FDIV constrained at 8.5 ns in the flow.
     - rtl bench ``race_fast_3``, ``race_fast_1``, ``race_slow_3``, ``race_slow_1`` (ideal FDIV 3 % and 1 %
       above and below REF: BAND 0 and 15); the flow bench (``flow/``, ``make flow``): FDIV constrained at
       8.5 ns in ``flow/katydid.sdc``, the crossings cut only where ``doc/crossings.md`` has a synchroniser
       (the race flag, the Gray miss count, the monitor's counts), the quasi-static word and MMD_RSTN timed
       to 10 and 5 ns from their REF edge.
     - covered: RTL as above; routed logic (``signoff sim signoff/katydid.toml flow --corner tt``, 9f2ae74):
       worst FDIV setup slack 1.90 ns (u_mash.acc1[1] -> u_mash.y[1], slow library), worst of all paths 0.15
       ns setup, 0.10 ns hold over the slow and fast libraries (``doc/notes/flow.md``)
   * - F3
     - Lock detector of a +-1 count: LOCK with VTUNE railed 0.2 % fast; LOL never.
     - high
     - Phase lock detector (UP or DN at REF_DLY, DN at FDIV_DLY), 128 clean / 4 misses in 16; window
       comparator gates LOCK; LOL at a rail steps BAND.
     - rtl bench ``rail``, ``rail_lo`` (LOL steps BAND toward the rail), ``window_gate``, ``fast_0p3``;
       model bench's lock_time counted only to a true lock (``|REF - DIV|`` < 1 ns, VTUNE in its window).
     - covered: rtl bench cases pass; model bench lock_time counted only to a true lock (29.31 us for all 32 LOs at every corner, clean-clone CI run of bf08a1c)
   * - F4
     - Band search at an unnamed amplitude; calibration and the detector's power-down move f afterwards.
     - high
     - AMP_START register (44, at least 1.0 Vpp on every band at ss_hot); calibrate at the middle band,
       search, calibrate again, detector off, verify.
     - vco bench prints the push from AMP_START to the calibrated code and the detector's shift at each
       corner; the model's VCO has the amplitude term (push) and the logic's order runs in the cold start.
     - covered: push from AMP_START 44 to the calibrated code 79..207 MHz (tt), 3..87 (ss_hot), 219..353 (ff_cold), detector shift -1.1..-2.7 MHz, settled, in bands 0, 7 and 15 (vco bench at each corner at 1806e19, ``doc/notes/vco.md``; -0.9..-1.7 MHz over the early window before); the search runs at the calibrated code of the middle band and the verify races catch what is left
   * - F5
     - Filter with 43 deg of phase margin, loop gain spread about 12:1.
     - high
     - Filter at the highest gain (R2 18 k, C2 60 p, C1 3 p, R3 5 k, C3 1.5 p); split varactor; ICP per band.
     - ``model/filter_design.py`` at each corner's highest and lowest gain with the table's Icp
       (``doc/design-notes.md``, ``doc/notes/pump.md``).
     - covered: PM 58.0..58.8 deg at every corner's highest and lowest gain with the table's Icp (``doc/notes/pump.md``); the model bench prints 58.0..59.0 deg at tt and ss_hot and 55.5..57.3 deg at ff_cold over its 32 lock points (``doc/notes/model.md``)
   * - F6
     - Sigma-delta noise through the filter over its jitter line.
     - high
     - Filter of F5; sigma-delta rebudgeted.
     - noise budget (``model/noise_budget.py``) in the model bench at each of the 32 true locks a corner,
       the highest Icp x gain among them; VCO from the pn bench (``doc/notes/noise.md``).
     - covered: jitter_ps 1.222..1.419 (tt), 1.009..1.120 (ss_hot), 1.642..1.945 (ff_cold) against 3.0 ps,
       an estimate (``signoff sim signoff/katydid.toml model --corner C`` at 1f1649c); the MASH-2's share at
       the highest Icp x gain 1.30 (tt), 0.92 (ss_hot), 1.83 ps (ff_cold): over the plan's 1.5 ps at ff_cold,
       where the pump table holds Icp x Kvco up to 39 % high (F14)
   * - F7
     - Band overlap 0.13..0.35 at ss_hot.
     - high
     - Varactor of three slices, C-V midpoint at the window centre; the range resized from the corner spread.
     - vco bench at every corner prints each neighbouring overlap (row band_overlap).
     - covered: least overlap 0.559 (tt), 0.421 (ss_hot), 0.573 (ff_cold); the row's 0.3334 holds, the plan's 0.5 aim at ss_hot is missed
   * - F8
     - Monitor XOR chop keeps the gate's A/B asymmetry: a 1 deg skew reads 5.8 deg.
     - medium
     - Four readings (input assignment swapped, P and N pairs).
     - selftest rows, monitor_accuracy; rtl bench ``chop_5`` (comparator offset and gate skew in the
       behavioural block).
     - built, not in the run: rtl bench ``chop_5`` passes; the selftest bench (``benches/selftest.tcl``) read
       Q 5 deg late as +6.0 deg with main's lo_buf drivers (debug run of its late5 deck at tt,
       ``doc/attempts/monitor_cost.md``) and +-4.75 / +-1.0 deg with the redesigned drivers (tt); the
       selftest and monitor benches are out of the run for cost (``signoff/pending``)
   * - F9
     - The sequence check passes a stuck Q.
     - medium
     - Divided counts of I and Q compared over a window; VALID starts low.
     - selftest_garbled; a case with I missing.
     - built: rtl bench ``q_stuck``, ``q_third``, ``i_missing``, ``lo_low`` pass (``make -s rtl-tests``);
       the selftest bench rejected Q stuck, Q at f/3 and I missing at tt (redesigned drivers; not in the run,
       ``signoff/pending``)
   * - F10
     - The unreachable amplitude target could not be set.
     - medium
     - TGT code 7 above any reachable envelope.
     - vco bench prints tgt7_hi_bands = 0 and tgt7_margin_mv at every corner (code 63, every band); rtl
       bench ``tgt7``, ``cal_order_t7``; model bench's amp_error_flag at every corner; planted fault
       ``tests/faults/amp_tgt7_decode.patch``.
     - covered: tgt7_hi_bands 0 and margin 246 / 286 / 182 mV (vco bench, tt / ss_hot / ff_cold); amp_error_flag 1 at every corner (clean-clone CI run of bf08a1c); the planted fault makes it 0 (model bench at tt on a copy)
   * - F11
     - Bench cost: the vco bench alone ran 50..75 min a corner; a stepped loop run would print a failing
       pfd_error.
     - medium
     - AMP searched in one ngspice run a band (short runs from the operating point); pfd_error only from the
       ten locked cycles before the step; cost bounds.
     - the bench times below and the CI log's total.
     - see the cost section below
   * - F12
     - LO buffer power was low.
     - low
     - 9.5 mW line.
     - power_locked at tt (loop bench) and its stretch row at every corner.
     - covered: power_locked 16.76 mW at tt; 14.28 (ss_hot), 19.03 (ff_cold) on the stretch row (loop bench, clean-clone CI run of bf08a1c); lo_buf alone 10.14 mW at tt, over its 9.5 mW line since the LO wire loads (``doc/notes/dividers.md``); the logic adds 6.33 mW (flow bench, routed, typical library, every clock at 100 MHz, OpenSTA's default activity: logic_power met), so the goal power_total_mw reads 23.09 mW, over 22 (pending, ``doc/notes/flow.md``)
   * - F13
     - Band edges scaled at tt leave the top band's margin at ss_hot to chance; the window's top is 1.33 V
       at 1.71 V.
     - high
     - tt range about 4.50..5.19 GHz; every corner's band edges read at its own window (2/9..7/9 VDD) with
       20 MHz to spare.
     - vco bench at every corner reads f_min and f_max at that corner's window ends.
     - covered: f_min 4.4994 / 4.2983 / 4.7348 GHz and f_max 5.1881 / 5.0063 / 5.3908 GHz at tt / ss_hot / ff_cold, each at its own window ends (vco bench): 20 MHz to spare at every corner (least: ss_hot's top, 26 MHz above 4.98)
   * - F14
     - The pump table could only raise Icp, while the gain runs above the filter's design point.
     - medium
     - ICP 70..210 uA (below and above the design point); the table holds Icp x Kvco within +-15 %.
     - ``python3 model/filter_design.py --table model/pump_table.txt`` over the corners' gains
       (``doc/notes/pump.md``); cpump bench at every corner.
     - covered: bias_gen is a beta multiplier (commit f9fdba1; 1.057 / 0.892 times tt's current at ss_hot / ff_cold, 2.5 % over the supply); the table re-chosen on it holds Icp x Kvco within -3.0..+12.9 % (tt), -12.1..+2.0 % (ss_hot), -9.1..+5.9 % (ff_cold); before: -10.6..+5.2, -37..-27 and +17..+39 %. PM 55.1..58.6 deg over every band (58.0..58.8 before), crossover 0.53..0.72 MHz (``doc/notes/pump.md``)
   * - F14b
     - The step was stated as 50 MHz.
     - low
     - Step about 45 MHz; the race's half-step offset follows the measured step.
     - vco bench prints band_step_mhz; model bench prints each band's centre and the fitted race offset.
     - covered: band step 32.6..49.6 MHz (tt), 34.0..51.2 (ss_hot), 30.7..47.7 (ff_cold) (vco bench); the model bench's fitted half step is RACE_OFS 25 / 27 / 23 against the register's reset 25
   * - F15
     - One verify race cannot catch a push of either sign.
     - high
     - Two verify races at the target +- half a step; BAND steps toward the channel if either fails.
     - rtl bench ``push_up``, ``push_down``; model bench: every LO's band and VTUNE at lock, every corner.
     - covered by the band pick that replaced the two verify races: after CAL 1 it decides between the two bands
       around the channel at the calibrated code, so a push of either sign ends in the nearest band; rtl bench
       ``push_up``, ``push_down`` pass; model bench 32 of 32 true locks at every corner (clean-clone CI run of 8411749)
   * - F16
     - The early-divider miss had no delayed FDIV and no listed crossing.
     - high
     - pfd port FDIV_DLY (matched to REF_DLY); the DN miss and the monitor counts in the crossing list.
     - rtl bench ``early_5ns``, ``late_5ns``, ``fast_0p3``; planted fault
       ``tests/faults/logic_ld_no_fdiv_dly.patch`` (rtl bench fails 3 checks with it); pfd bench prints
       fdiv_dly_ns = ref_dly_ns.
     - covered
   * - F17
     - The cold-start budget left out the second calibration and any re-close.
     - high
     - Budget 51 us, one re-close 77 us; a second failure raises BAND_ERR.
     - rtl bench ``reclose``, ``band_err``; model bench lock_time for all 32 LOs at every corner.
     - covered: rtl bench ``reclose`` and ``band_err``; model bench 42.87 us for all 32 LOs at tt and ff_cold,
       26.23..42.87 at ss_hot, with the band pick's seven races (budget 51 us; clean-clone CI run of 8411749)
   * - F18
     - The block diagram showed divide-by-16 monitor counts.
     - low
     - Divide by 64.
     - selftest_garbled at channel 11 receive.
     - covered through the RTL: ``rtl/iq_mon.sv`` counts LO/64 through ``sync2`` (crossing 4); the rtl bench's
       ``late_5``, ``early_5``, ``late_1``, ``early_1``, ``q_stuck``, ``q_third`` and ``i_missing`` run at
       2.403 GHz, channel 11 receive (``make -s rtl-tests``); the transistor selftest runs at 2.44 GHz and
       is not in the run (``signoff/pending``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 20 30 17

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - Lock detector blind to an early divider edge: with FDIV early, both PFD outputs are low at REF_DLY;
       a VCO railed 0.3 % fast passes 128 clean cycles.
     - high
     - DN also sampled at FDIV_DLY, brought into REF through crossing 3 of ``doc/crossings.md``.
     - rtl bench ``early_5ns``, ``fast_0p3`` (no LOCK in 20 us with the VCO 0.3 % fast); the planted fault
       removes the sample and the bench fails.
     - covered
   * - 2
     - Signed I/Q error passes the 2.0 deg rows: Q 4 deg early reads -4.
     - high
     - ``iq.error_deg`` is the size of the signed mean per sample; its tcltest includes Q 4 deg early.
     - ``tcl/tests/iq.test`` ``iq-3`` (Q 4 deg early: error_deg 4, signed -4) and ``iq-8``; the iq bench
       prints error_deg and error_signed_deg.
     - covered (``make tcl-tests``)
   * - 3
     - Band search leaves the channel outside the window and the verify passes it.
     - high
     - The search's races offset by half a step, then the band pick at the calibrated code (a sign race, a
       five-race search of the lower band's distance, a race of the upper band): the band whose lock VTUNE is
       nearest the window centre, or the other of a tie within 30 mV; TUNE_LO and TUNE_HI read before LOCK.
     - rtl bench ``all_los`` (nearest by lock VTUNE), ``push_up``, ``push_down``, ``window_gate``, ``reclose``
       and the pick's cases; the model bench prints each LO's band with the lock VTUNE of it and both
       neighbours.
     - covered: 32 / 31 (the other a 30 mV tie) / 32 of 32 LOs in the nearest band at tt / ss_hot / ff_cold
       (model bench, clean-clone CI run of 8411749; 3 and 2 LOs one band low at ss_hot and ff_cold before)
   * - 4
     - Monitor counts at 150 MHz alias in the REF domain.
     - medium
     - Divide by 64, synchronised into REF (crossing 4, planned).
     - selftest_garbled at channel 11 receive through the RTL.
     - covered: rtl bench ``q_stuck``, ``q_third``, ``i_missing`` at 2.403 GHz (channel 11 receive) through
       ``rtl/iq_mon.sv`` and ``sync2`` (``make -s rtl-tests``)

The flow, the spur, the noise budget and the datasheet
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 20 30 17

   * - item
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 2
     - No bench for the reference spur: ref_spur (at most -40 dBc at I, every corner) had no figure.
     - high
     - ``spur`` bench (``benches/spur.tcl``): the VCO's gain on channel 26's band on transistors, then PFD,
       pump, bias and filter on transistors closed through a behavioural VCO of that gain and an ideal
       divider, from the lock point; VTUNE's harmonics turned into spurs at I.
     - ``signoff sim signoff/katydid.toml spur --corner C``; no planted fault: the PARK / PARKB slip tried
       ends the bench with no lock and no figure, which signoff reports as an error, not a failed row
       (``doc/notes/spur.md``; ``signoff/pending``, spur-fault); two more slips that keep lock stay met,
       -96.3 and -68.6 dBc at tt (``doc/attempts/spur_fault.md``).
     - covered: ref_dbc -115.4 (tt), -125.0 (ss_hot), -110.2 dBc (ff_cold), schematic cells with div2
       extracted (``doc/notes/spur.md``); the same figures in the clean-clone CI run of c0a0759 (-115.4, -124.9,
       -110.2 dBc)

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 20 30 17

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - F19
     - The power lines did not add up to the goal: 21.9 mW of analog lines and 1.5 mW of logic against 22 mW.
     - medium
     - Analog at most 20.4 mW (div2 3.8, buffers 11.5); the logic at most 1.0 mW in lock, read from the
       lock's own switching activity.
     - power_total from loop.power_mw and the flow's power on a VCD of the lock, in one CI run; the loop
       deck's current by block.
     - pending: power_total_mw 22.95 mW (16.62 + 6.33, the flow at OpenSTA's default activity, no clock
       gating; ``signoff/pending``); the VCD power and the current by block are not built
   * - F20
     - One averaging pole and a comparator clocked from the LO turn the XOR ripple into a fixed bias.
     - medium
     - Two sections of about 2 ns, precharged to VDD/2 at EN.
     - selftest +5 deg with the comparator clock delayed 0, 50, 100, 150 ps; the comparator input's ripple
       printed; selftest rows at every corner.
     - partly covered: two sections (20 kohm / 75 fF, 50 kohm / 15 fF) precharged at EN; ripple 1.2..2.7 mV p-p
       on synthetic lines (``benches/iqm_open.sp``), but 49..79 mV p-p on the monitor bench's own div2 and
       lo_buf lines (two samples at tt, 140d914); the selftest rows run at every corner in the sign-off; the
       clock-delay sweep is not run
   * - F21
     - The count window was ten times too short: a one-count tolerance passes Q at f/3.
     - medium
     - The window over the whole measurement (16 REF cycles); valid when the counts differ by at most one and
       CNT_I is at least 5.
     - rtl case with LO/64 streams at channel 11 receive and 26 transmit, the window's start stepped; selftest_garbled.
     - covered: the logic bench's window cases at both channels, the start stepped 1 ns at a time, Q at f/3 at
       four phases (``make rtl-tests``, failures 0 at bad89a6); selftest_garbled 2 at tt (140d914) and in the
       sign-off run at every corner
   * - F22
     - Four readings in turn did not fit 16 cycles; the LO/8 domain was neither timed nor listed.
     - medium
     - Four averagers in parallel, settling once; LO/8 a generated clock in the flow; both crossings listed.
     - rtl bench prints EN to VALID cycles; the flow's slack in LO/8; the monitor deck's EN to VALID at ss_hot.
     - covered on the fallback clock (LO/16, F26): EN to VALID 16 REF cycles at 2.403 and 2.480 GHz (logic bench,
       d87cc36); the selftest's EN to DONE 160 ns on transistors at tt; IQCLK a 6.4 ns clock in the flow with
       crossings 5 and 6 listed (``doc/crossings.md``); setup 0.1834 ns, hold 0.0949 ns over every clock
       (``make -s flow`` at 140d914)
   * - F23
     - The cost lines could not be met by the means stated, and the jitter's VCO noise was read from a
       table kept from an earlier run.
     - medium
     - Guide lines within a 200 core-minute total; the model bench finds the VCO's noise at its own lock
       points; a line that cannot be met is measured and the total restated.
     - each bench's core-minutes at one corner in the cost table below; the CI log's total; the model bench's
       VCO noise printed beside jitter_ps.
     - VCO noise covered: the model bench runs the ISF and ``.noise`` at its lowest- and highest-frequency locks
       and a check lock, prints each lock's VCO noise at 1 MHz beside jitter_ps (the line within 0.04..0.51 dB of
       the check point's own run; CI run of 8411749); ``model/vco_pn_table.txt`` is gone. Cost not met: 289.2
       core-minutes for the whole run of 062ce29 against 135 (cost section below; ``signoff/pending``, cost-whole-run)
   * - F24
     - The planted amplitude fault reran the longest bench: amp_error_flag was the model bench's (35 of the
       fault stage's 36 minutes, CI of fe66187).
     - medium
     - The row on ``amperr`` (band 8 on transistors, fitted, the model's TGT 7 cold start to AMP_ERR); a guard
       row amp_tgt7_margin on the one-tank deck ``tgt7``.
     - amperr and tgt7 at three corners, clean and under the planted patch (``doc/notes/cost.md``).
     - covered at 06cf6ac: amp_error_flag 1 at every corner (1.1..1.2 core-minutes), 0 under the patch;
       margin_mv 323.5 / 370.4 / 264.4, under the patch -182.9 / -100.4 / -272.4; the whole run: in the clean-clone CI run of adf7286, amp_error_flag 1 and margin_mv 323.5 / 370.4 / 264.4 at
       tt / ss_hot / ff_cold; under the patch amperr read 0 at every corner (93..102 s a corner) and the whole
       fault stage, all three faults, took 198 s
   * - F25
     - The monitor's accuracy had no gain term, and the stated terms passed 1.5 deg.
     - medium
     - Named terms to 1.4 deg: quantisation, gain within 1 +- 0.10, ripple, the residual.
     - the +-5 deg self-test cases print the gain at every corner; the monitor bench prints what it can measure.
     - not met: the selftest's gain 1.00 at tt, 1.50 at ss_hot (+7.50 / -7.75 for +-5) and 0.90 at ff_cold
       (140d914); the open-loop deck 1.11 / 1.32 / 0.93; +-1 deg reads +-0.25 at tt (``signoff/pending``,
       monitor-fast-plan)
   * - F26
     - The LO/16 fallback did not fit 16 REF cycles.
     - medium
     - Two comparators on LO/16, each on one XOR/XNOR pair, 12 decisions; averagers within 13 ns at ss_hot.
     - the rtl bench's EN to VALID at channel 11 receive; the monitor deck's settling at ss_hot; the flow's
       slack in the monitor's clock.
     - partly covered: EN to VALID 16 REF cycles at 2.403 GHz (logic bench, d87cc36), the decision after a SEL
       step skipped (bad89a6) with SEL a two-cycle path; the flow meets at 140d914 (0.1834 ns setup over every
       clock); settling at ss_hot 21.8 ns against 13 (open-loop deck): not met
   * - F27
     - The cost arithmetic did not reach 200 core-minutes.
     - medium
     - The savings named with their sizes; ``-j`` equal to the cores, longest benches first.
     - the CI log's stage times and core-minutes; each bench's core-minutes at one corner.
     - not met: the clean-clone CI run of adf7286 took 63.5 min and 435.9 core-minutes (spec stage 3578 s, fault
       stage 198 s, ``signoff run -j 8``), against 60 min and 300 (the plan's 200); the loop with the monitor
       in its top deck (45..48 min transistor runs) and the selftest (27..36 min a corner) set the wall time.
       signoff did not start the benches in the configuration's order (``signoff/pending``, cost-whole-run)

Bench cost (F11)
----------------

Each bench at one corner (``signoff sim signoff/katydid.toml BENCH --corner C`` under ``/usr/bin/time``,
one ngspice thread a run, at most two runs at once inside a bench, on a machine other runs held busy, which
raises the core time), and its wall time inside the clean-clone CI run of 062ce29 (four benches side by side
on 8 cores, ``signoff run -j 4``, from its run folders' file times); runs and figures in ``doc/notes/cost.md``:

.. list-table::
   :header-rows: 1

   * - bench
     - one run at one corner, core-minutes (plan's guide line)
     - in the whole run of 062ce29, wall (tt / ss_hot / ff_cold)
   * - vco (settled short runs, two ngspice runs a corner, each waited for; f over 10 cycles from 17e0f84)
     - 12.2 at tt alone (17e0f84; 15.0 at 328b85d beside two other benches) (5); 26.6 at ff_cold at a load of
       10..16 (8411749)
     - 10.4 / 8.8 / 11.3 min (25 / 26 / 25 in the run of 8411749, eight benches side by side)
   * - loop (one transistor run of 223 ns, 8eeaf5c)
     - 12.0 at tt at 328b85d, beside two other benches (8); 22.9 at tt at a load of 11..16
     - 18.1 / 17.4 / 19.5 min (about 37 / 36 / 38 in the run of 8411749)
   * - model (the band pick, the VCO noise at three lock points; tank decks with lo_buf's input admittance and
       24 tuning points from 17e0f84)
     - 12.6 at tt and 14.9 at ff_cold alone at 17e0f84 (cold starts at a 1 ns step, since taken back to 0.5 ns,
       which costs about 1.4 more) (8); 20.1 at tt at 328b85d beside two other benches; 30.2 at a load of 10..16
     - 11.6 / 12.1 / 12.2 min (698 / 723 / 731 s inside the bench); and three more under the amp fault
   * - spur (one lock-point procedure with the loop bench, 8eeaf5c)
     - 3.4 at ff_cold at a load of 10..16 (2); 2.1..2.3 at tt before
     - 4.5 / 3.6 / 4.8 min
   * - pn
     - 2.1 at tt (3), before this run
     - 2.9 / 2.2 / 2.0 min
   * - iq (30 samples at tt, one at each corner)
     - 3.0 at tt with its samples (0.2 a sample), before this run
     - under 1 min a corner
   * - flow (two OpenROAD threads; the band pick's logic)
     - 24.1 at b6b9228 on a loaded machine (12); before the band pick 13.2 with one thread (3026f08) and
       13.9 with two (CI run of e4d991e)
     - 9.6 min
   * - rtl
     - about 1.4 (2)
     - 2.0 min
   * - loop with the monitor off in its top deck (10856f1)
     - 30.9 at tt beside four other benches (transistor run 27.3 min) (12 with the monitor; 18 in the issue)
     - 51.8 / 50.0 / 53.7 min (transistor runs 46.7 / 45.1 / 48.0), CI of adf7286
   * - selftest (eight cases at 2.403 GHz, two at once, the fast monitor, 140d914)
     - 42.1 at tt beside four other benches, 5.3 a case (0.7 a case)
     - 32.7 / 26.8 / 35.7 min, CI of adf7286
   * - monitor (one measurement a sample, 140d914; not in the run)
     - 6.2 a sample at tt, two samples at once (1.6 a sample)
     - not run: 30 samples would be about 186
   * - amperr, tgt7 (06cf6ac)
     - 1.1..1.2 and 0.3 a corner (2 and 1.5); amperr under the amp fault 2.2..2.4
     - amperr 80 / 110 / 105 s, CI of adf7286; under the amp fault 93 / 102 / 102 s

The whole spec stage of that run took 2122 s (35.4 min) of wall time; it was stopped in its fault stage
because the spec stage had ended on a stale pending row (README). The clean-clone ``.ci/run`` of b9bb446 (empty
HOME, ``/usr/bin/time -v``) then ran in full: spec stage 1838 s, fault stage 763 s (both planted faults
caught), so ``signoff run signoff/katydid.toml`` took 43.4 min of wall time; the whole ``.ci/run`` took
44.8 min of wall time and 15758 s user + 1237 s system = 283 core-minutes (the rtl bench twice, the
netlists and the crossings row included). **Status: wall time met (43.4 of 45 min); core time not met
(about 280 of 250 core-minutes)** (``signoff/pending``, ``cost-whole-run``).

With the flow, spur and pn benches, the noise budget in the model bench and the drawn divider in every
bench, the clean-clone ``.ci/run`` of 0844377 (empty HOME, ``/usr/bin/time -v``): spec stage 2361 s, fault
stage 765 s (both planted faults caught), so ``signoff run signoff/katydid.toml`` took 52.1 min of wall time;
``make test`` 3246 s; the whole ``.ci/run`` 54.1 min of wall time and 18484 s user + 1271 s system = 329
core-minutes. **Status: neither met (54.1 of 45 min, 329 of 250 core-minutes).**

With the vco bench in short runs, the loop bench's one transistor run, the model's cold starts at half the I
rate and the logic benches run once (signoff's rtl bench), the clean-clone ``.ci/run`` of c0a0759 (empty
HOME, ``/usr/bin/time -v``): spec stage 1696 s, fault stage 565 s (both planted faults caught); ``make test``
2291 s; the whole ``.ci/run`` 38.2 min of wall time and 13613 s user + 517 s system = 235.5 core-minutes.
The clean-clone ``.ci/run`` of e4d991e, alone on the machine, gave the same figures: spec stage 1416 s, fault
stage 492 s, 32.2 min and 11097 s user + 457 s system = 192.6 core-minutes. **Status: within 45 min and 250
core-minutes; over the plan's 200 core-minutes, which hold the monitor's and self-test's benches too, and over
the guide lines of the vco, loop, model and flow benches**
(``signoff/pending``, ``cost-whole-run``). The monitor and selftest benches are not in the run for their cost
(``doc/attempts/monitor_cost.md``).

With the replica array in amp_reader, the beta-multiplier bias, the band pick, the model's own VCO noise and
every vco run waited for, the clean-clone ``.ci/run`` of 8411749 (empty HOME, ``/usr/bin/time -v``, beside
single-bench runs that held the load at 10..16 for its first 30 min): spec stage 2814 s, fault stage 1380 s
(both planted faults caught), ``make test`` 4233 s, 70.6 min of wall time and 25721 s user + 721 s system =
440.7 core-minutes. **Status: not met (440.7 against 135 without the monitor's benches)**; the attempts and
where the time goes are in ``doc/attempts/cost.md``.

With the model's tank decks on lo_buf's input admittance and 24 tuning points, the vco bench's f over 10
cycles and ``signoff run -j 4``, the clean-clone ``.ci/run`` of 062ce29 (empty HOME, ``/usr/bin/time -v``; the
monitor's design runs on the machine for its first 25 min): spec stage 2719 s, fault stage 2218 s (three
planted faults caught), ``make test`` 4972 s, 82.9 min of wall time and 16728 s user + 624 s system = 289.2
core-minutes. **Status: not met (289.2 against 135 without the monitor's benches) after three attempts**
(``doc/attempts/cost.md``).
