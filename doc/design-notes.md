# Design notes

Each design failure met in building katydid-lo: symptom, cause, fix, and the run that showed it. Runs are
`signoff sim signoff/katydid.toml BENCH --corner tt` on schematic netlists unless named. What each block is
and measures now: `doc/notes/`.

## Loop bench

- **Band codes stepped in one transient read wrong f** (band 8 below band 7): an opened bank switch's drain
  rises slowly through its pull-up. Fix: each band its own run from its operating point.
- **The calibrated code pushed channel 26 out of its band** (ff_cold, first whole run: 4.980..5.046 GHz at
  code 22): the push (47 MHz) exceeds a band step (F4). Fix: verify after calibration, step the band.
- **DIV up to 1.16 ns early after release**: REF aligned before the MASH's steady sequence (two cycles at
  24). Fix: the MASH clocked three times at the run's start, REF on FDIV edge 1 (1aaff65).
- **The step response rode on the loop's start-up**. Fix: the model started from the transistors' state (5c80fd1).
- **Tuning points stepped in one transient read 14 MHz low** (gain 78 against 104 MHz/V): the varactor gates
  sit behind 46 kohm on 260 fF. Fix: each tuning point its own run.
- **The pump slept through the first locked cycles**: enabled at FLAG, its bias needs 70 ns. Fix: EN from the
  start, VT_HOLD until FLAG.
- **BAND_ERR at ff_cold** (resized VCO): one proportional step of the code left the search at 1.8 Vpp; the
  push to 1.2 Vpp (+100 MHz) outran one re-close. Fix: the calibration repeats to within 5 % of 1.2 Vpp.

## Spur bench

- **The closed loop took 1.5 us to settle from REF's phase** (233 core-seconds): the static phase error
  pulls in at the loop's bandwidth. Fix: two open-loop runs find the zero-charge phase; start there (25 s).
- **The drift removal took part of the ripple**. Fix: a line through the end periods' means.
- **The park slip planted for ref_spur was an error, not a catch**: no lock, no figure. Fix: the circuit
  fault is lo_buf's Q pair crossed, on iq_error_corners (`doc/attempts/spur_fault.md`).

## Oscillator: coil, lc_vco, amp_reader

- **The core drew 47 uA for 1.5 mA**: res_high_po ignores `m` and `mult`. Fix: R by W and L.
- **The regular-Vt stack starved at 1.8 V**. Fix: lvt devices.
- **Oscillation died in the low bands**: 4 um bank switches, switched-MIM Q near 3. Fix: 16 um (Q 25).
- **The varactor covered 30 MHz, not 100**: cap_var_lvt is not linear in W. Fix: W 5 L 0.18 VM 3 slices.
- **Gain peaked at 140 MHz/V**: slices 0.35 V apart overlapped. Fix: 0.45 V apart: 112 MHz/V.
- **The first comparator did not decide**: 0.4..0.6 V inputs on an nfet pair. Fix: pfet-input StrongARM.
- **The bands missed 4.78 GHz at ff_cold**: MIM +-11.5 % with the corner. Fix: tt range 4.50..5.19 GHz.
- **f moved 1.5 % with the swing**. Fix: sizing at the 1.2 Vpp code, coupling 165 fF.
- **Band 0 short of 1.2 Vpp at ss_hot** (0.30 Vpp at code 63). Fix: core 80/128 um, pfet bodies on SP.
- **The varactor gates drifted for 100 ns** (0.06 %). Fix: a 90 uA ladder, 13k feeds; the vco bench sets
  their charge.
- **The detector's threshold moved 0.92..1.28 Vpp over the corners**: a static replica of the common mode.
  Fix: the tank's own mean raised by a share of VDD - CM.
- **TGT 7 reachable at ff_cold** (margin -92 mV): W 2 pull-ups. Fix: W 10.
- **The threshold moved with VDD, then the other way** (3026f08). Fix: half a VDD share, half a replica
  share: 1.166 / 1.173 / 1.178 Vpp (204d241).
- **The calibrated swing left 1.0..1.4 Vpp at the crossings**: 0.978 Vpp at ff, 1.71 V, 85 C and 1.401 at
  ss, 1.71 V, -40 C (22c2866). The replica share (SPR - CM, a pfet's Vsg) follows process and temperature
  together, which the sign-off corners pair so that it cancels. Fix (2a2403e): the offset in the VDD share,
  all res_xhigh_po: vpp_th 1.182 / 1.135 / 1.236 / 1.182 / 1.080 Vpp (tt, ss_hot, ff_cold, ss_cold,
  ff_hot_lowv); swing 1.047..1.189 at ff_hot_lowv (crossing run of f66af68), 1.114..1.342 at ss_cold.
- **The first replica sat 80 mV above the core's SP**: one device a side. Fix: widths / 16 on 16 x arrays.
- **DET_EN = 0 left a path through the replica**. Fix: bottom switches on the inverse of the top's NAND.
- **AMP_ERR in one band at ss_hot** (a step every 15 ns): the envelope had not settled. Fix: 20 ns a step.

## Analog top

- **The detector and the enables had no ports**: pll_top put amp_reader's TGT, DET_EN and CLK on VSS, kept
  AMP_HI inside and tied bias_gen's, div2's and lo_buf's EN high; every detector bench placed amp_reader
  itself. amp_top read AMP_HI 0 at AMP 15 and 21 (tt, fae28ef). Fix (faa757d): ports meeting katydid_ctrl's:
  0 below, 1 above at tt, ss_hot and ff_cold (501bfc8); the loop at tt unchanged.
- **amp_top's ss_hot codes from the tank deck read 1 below the threshold** (AMP 33): with the 50 MHz clock
  through the top the threshold is at 32 / 33, the tank deck's fast clock puts it at 36 / 37. Fix: codes from
  the bench's own ENVS - REF (501bfc8); the gap is open (`signoff/pending`).

## Dividers: div2, lo_buf, mmd

- **div2 would not divide with nf = 2 devices**: the kit's bin gives a tenth of the current. Fix: nf = 1.
- **div2 decayed to its symmetric state**: 500 ohm loads. Fix: 800 ohm, VCK about 1.06 V.
- **lo_buf's converter had no gain** (svt 0.42/0.84): Fix: lvt n 0.6 / p 2.5 um.
- **lo_buf duty 56 %, then no LO at ss**: the converter fell short of the rails. Fix: a third converter stage
  of the same ratio: 50.9 % at tt, 51.2 % at ss.
- **The mmd divided by P alone at ff, 1.89 V, 85 C** (moduli 15 / 15 / 8 / 8, no lock): in the last 2/3
  cell the stage-1 node between the clock pFET and the pull-ups, at VDD, shared onto XA at the FIN rise
  (0.64 V); over the 4.2-CK high phase Q1B rose again and M3 stuck high. Fix (1559e69): each stage-1 clock
  pFET next to its X node: 16 + P at nine corners; the loop locks there (0.582 ns, 67522f5).
- **The mmd's P register could lose P in a long reset** (by reading): a TSPC node floating. Fix:
  CKP = M3 + NOT(RSTN).CK.
- **div2 decayed at ss_rclo** (ratio 1.027): 600 ohm loads there. Fix: 2.85 x 6.5 um: ratio 2 at seven corners.
- **div2's SPICE level stated old sizes**. Fix: reasons for sizes only beside the devices in the leaves.
- **lobuf bench: no LO at ff_cold, 94.5 deg in the start-up**: div2's `.ic` dropped; the AC coupling's
  start. Fix: `.ic` at div2's mean, measures from cycle 25.
- **lo_buf duty 55.3 % at ss, -40 C** (first lo_buf): the driver's svt stage adds to the converter's 51.8 %.
  Three resizings not kept.
- **The pre-amplified lo_buf's LO stopped at 1.42 V at ss, -40 C, 1.71 V**: the second stage's threshold
  (p 12 / lvt n 2.88) above the driver's. Fix (ea70486): p 10 / lvt n 3.2: duty 50.6 % there.
- **div2 ran free at ss_hot with latch pairs W 4, L 0.3**: four times the gate load, VCK 1.1 V. Fix
  (0206f3b): loads 2.85 x 5.5, tail 11 units, VCK 1.28 V: 0.838 Vpp at 4.98 GHz.
- **div2's I/Q spread was the clock pair's offset** (30 seeds at tt: 0.60 -> 0.15 deg without M5/M6's
  mismatch). Fix (0206f3b): 14x14 coupling, W 4 switches, 4/0.3 pairs: 0.339 deg extracted.
- **The new divider pulled the VCO 32 MHz down at band 15, ss_hot**: div2's input capacitance 36 -> 59 fF a
  side. Fix (2b326f8): CF 13.0 um; bands_high 5.0045 GHz at ss_hot.
- **lo_buf over 11.5 mW with the pre-amplifier** (13.18 mW). Fix (0206f3b): second stage 12/2.88, drivers
  20/6.25: 10.66 mW.
- **The loop deck's operating point at ff_cold failed** (f77b831): the monitor fails gmin stepping there.
  Fix: source stepping (2b326f8).

## PFD, pump, filter, bias

- **Window comparator stuck**: ngspice names are case-insensitive (`tl`, `nb` were ports). Fix: new names.
- **DN 7 % above UP**: the reference cascode in triode. Fix: 16 kohm self-bias: 0.66 %.
- **DN 5 % under UP at the window's ends at ss_hot**. Fix: wider sources, cascodes and switches.
- **Icp followed bias_gen by -18 / +24 %**: a (VDD - VGS)/R reference. Fix: a beta multiplier (f9fdba1).
- **The first beta multiplier barely moved** (two model bins), **its mirror lost 5 % at 0.25 V** (DIBL at L 2).
  Fix: one unit size, L 8; mirror W 16 / L 8.
- **TUNE_HI never rose at ss, -40 C, 1.71 V**: svt loads. Fix (bce178e): lvt loads (row
  window_hi_trips_crossings).

## Logic: the MASH

- **The MASH's mean over 2^16 cycles missed 1e-5**: a window mean is exact to about 1/K, and the window
  skipped the first y with frac. Fix: window from the second edge: 8.6e-6.
- **The co-simulated sequence differed from the RTL's**: adc_bridge's X between thresholds made 0 -> x and
  x -> 1 two clock edges. Fix: the wrappers take an input as 1 only when a clean 1.

## Logic: katydid_ctrl and the flow

- **VTUNE left the window for 0.3 us at every close**: the parked PFD holds UP, so the first FDIV edge paired
  with the REF edge 6 ns before it. Fix: release on REF's falling edge, VT_HOLD low on the next rise.
- **Two LOs locked one band below the nearest** (ties within 1.2 MHz): accepted within 3 MHz.
- **The race's threshold was 0.16 % low** (by reading). Fix: race word N_t + (N_t - 15) / 256.
- **The logic parked with the pump off** (model bench: BAND_ERR): the cell parks only with CP_EN high; the
  logic bench's model parked on VT_HOLD alone. Fix: CP_EN = 1 whenever EN = 1; the model follows the cell.
- **LOCK while the loop still pulled in** (model bench, ss_hot, channel 22 transmit, 1.048 ns): the detector
  counted from the close. Fix (001e57b): it starts 400 REF cycles after.
- **A phase jump in lock stepped the band**: the window comparator read in LOL's one cycle. Fix: a rail must
  stand 8 cycles.
- **The search kept the band below the nearest in 2..3 LOs a corner** (d31f681): CAL 1 moves the band after
  the decision. Fix: the pick at the calibrated code (31f8348); lock 29.32 -> 42.88 us.
- **Every race read fast, up to 1.6 MHz**: the MASH's first two cycles carry no fraction. Fix: race word
  + 2 F / 256 + 1/512.
- **The park biased the pick upward**: VT_HOLD parks 7..14 mV below the centre. Fix: PARK_C 2.0 MHz.
- **The pick's word missed setup** (flow, -2.36 ns at 31f8348). Fix: two register stages (e509343); UP, DN
  straight to their sample flops (b6b9228).
- **The MASH's adds missed FDIV by 9 ns**. Fix: `ADDER_MAP_FILE :=`, 5-bit `mash_add5` blocks kept.
- **REF -> FDIV paths judged at 0.5 ns** (unrelated clocks). Fix: max delays from the release scheme; s_ud's
  reset a multicycle to REF_DLY's second edge.
- **The logic's power in lock read 7.75 mW** (adf7286): default activity, ungated flops, clkbuf_16. Fix: the
  routed netlist's VCD in lock (b34a6ac), four clock gates (34f0d1a), clkbuf_4/8 (8a5973d): 1.71 mW.

## Behavioural loop model

- **The swing is not proportional to the code**. Fix: Vpp = vm (1 - exp(-(AMP - a0)/ac)) a band.
- **The push is not linear in the swing**. Fix: a cubic in (Vpp - 1.2 V).
- **Time reversals in the Icarus shim**. Fix: reltol 1e-3, at most 0.5 ns a step (062ce29); a run past
  0.25 ns fails.
- **FDIV lost an edge as LOCK rose**: d_cosim's output delay. Fix: 1 ps in d_cosim, the delay in a d_buffer.
- **The amperr bench's fixed codes missed the TGT 3 threshold at ff_cold** (518be4d). Fix: the logic's search
  beside a swing deck (06cf6ac).

## I/Q

- **I/Q error 9.1 deg under mismatch, from lo_buf's converters** (first cut). Fix: the pre-amplified lo_buf
  and the larger divider: 1.731 deg (`doc/attempts/iq_error_mismatch.md`).

## Layout

- **Magic script**: `units microns` drew no contacts (fix: `units internal`); contacts wider than their wires
  left notches (0.5 um tracks).
- **The benches still simulated the schematic divider**. Fix: `netlist = ""` for div2.
- **The drawn divider put 0.33 deg between the LOs** (65cd71c): I and Q tracks side by side, unequal. Fix:
  QP QN | DN DP between three shields, lengths equalised (cb86c93): lo_iq_deg 90.131.

## Bench cost

- **One ngspice run a measurement cost as much as the transient** (bd7edaf). Fix: one run a band, `alter`.
- **KLU aborted runs** (9315d9a). Fix: Sparse 1.3 (d492d6b). Device bypass moved f by 20 ppm: not used.
- **Repeated comparator clocks moved the calibrated code** (c59e6fc). Fix: one clock a trial (5703960).
- **The whole run ran past CI's 120 minutes** (99506ef): the crossing configuration ran after katydid's, and
  benches of two ngspice each beside `-j` equal to the cores put up to 14 runs on 8 cores, so the loop passed
  its 80 minutes and the vco its 40. Fix: the smaller configurations in a two-core lane beside katydid's; every
  time-out doubled (patience 2); the vco's search walks from the band before's code (b5fe1a1), the selftest
  runs at trtol 4 (5403d80), amp_top decides once. The vco's two decks one after the other ran past 60 min
  beside the loops (run of e1614f7, stopped), so they stay two at once.
- **The selftest's readings move by half a degree with the solver's accuracy**: trtol 7 read ff_cold's 5
  degree skews as +-4.00, smooth line sources read tt's early5 as -5.00 (against +-4.50). Kept: trtol 4,
  which reads every case as before at the three corners (5403d80).

## Monitor: iq_monitor

- **A restored XOR read +5 deg as +7.4**: each stage stretches the ~100 ps pulses' duty. Fix: no restoring.
- **A one-sided transmission-gate XOR read 17 deg apart between A = I and A = Q**. Fix: eight gates, each
  input both steering and passed.
- **A ladder tap settled in 4 ns**: the ends' 270 fF. Fix: narrow ends, then the R-2R DAC.
- **SETTLE 2 read 1 deg as 6 counts**: the averager's 6 ns pole. Fix: SETTLE 3 (first block).
- **The DAC's code-32 step read 0.90 LSB**: drivers in the 2R legs. Fix: rungs of a unit and half a driver.
- **The fast averager read +5 deg as +6.1 through 5 kohm** (78656ea). Fix: 20 kohm / 75 fF, 50 kohm / 15 fF.
- **The comparator kicked its node by 100 mV p-p**. Fix: a 1/0.15 um input pair.
- **The readings' gain grew to 1.64 at ss_hot** (open): ~100 ps pulses on slow edges. Partial fix: stronger
  input gates: 1.12 / 1.33 / 0.93 (`doc/attempts/selftest_5deg.md`).
- **The monitor in the loop deck cost 44.7 core-minutes at ff_cold**. Fix: off in lock (10856f1).
- **TAP and SEL missed the decision** (flow at d87cc36: -0.68 ns; a SEL step 1.10 ns at ss_hot). A 3/4-period
  clock (3effce8) left CMP 1 ns before the next rise. Fix: the decision on CLK's fall, the decision after a
  SEL step skipped (bad89a6, 140d914): setup 0.183 ns.

- **The averager's EN switch rectified the 4.8 GHz ripple** (1.49 deg/deg at ss_hot; 1.000 ideal), open:
  `doc/attempts/selftest_5deg.md`.

## Phase noise

- **The pn bench picked its band at 2 Vpp**. Fix: bands 0 and 15 brought to 1.2 Vpp first.
- **Its calibration reached code 1 at ff_cold**: a line through two high codes. Fix: Vpp proportional, stepped.
- **The budget read the pump at 2.1 ps**: flicker scaled by d, not d^2. Fix: S_cp = d^2 (S - S_w) + d S_w.

## Simulator and tool pitfalls

ngspice: `wrdata` is relative to its folder; names are case-insensitive; `meas` keeps 7 digits; TMAX is
TSTEP; a 4 ps step on a 10 ps source grid stops the run (3.9973 ps); a `let` named after a node replaces it.
Icarus 13: a reset low from time zero makes no edge. xschem exits 10 on an output pin on no net.
