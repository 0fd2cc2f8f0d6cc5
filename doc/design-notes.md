# Design notes

Each design failure met in building katydid-lo: symptom, cause, fix, and the run that showed it. Runs are
`signoff sim signoff/katydid.toml BENCH --corner tt` on schematic netlists unless named. What each block is
and measures now: `doc/notes/`.

## Loop bench and project tools

- **Band codes stepped inside one transient read wrong frequencies.** Band 8 read 4.704 GHz, below band 7's
  4.883 (loop bench, codes stepped every 3 ns). Cause: an opened bank switch's drain rises through its weak
  pull-up far slower than 3 ns. Fix: the search runs MSB first, each band from its own operating point.
- **The calibrated code pushed channel 26 out of the band (ff_cold).** First whole run: band 4 read 4.961 GHz
  at code 40, 4.980..5.046 at the calibrated 22. Cause: the amplitude push, about 47 MHz, over a band step
  (F4). Fix: verify after calibration; step the band and calibrate again.
- **DIV up to 1.16 ns early after release.** pfd_error_ns 1.159, ten moduli averaging 24.6. Cause: REF aligned
  on the first divider edge; the next two cycles run at 24 (word held in reset, the MASH's latency). Fix: REF
  aligned once the MASH runs its steady sequence (now three MASH clocks at the run's start, 1aaff65).
- **The divider ran at modulus 16.** pfd_error_ns 3.04, P3..P0 at 0 V. Cause: a reset low from time zero
  makes no negative edge, so the co-simulated MASH stayed X. Fix: `tb/mash2_cosim.sv` starts rst_n high and
  takes its input 1 ps in.
- **Waveform files in the project root.** ngspice writes `wrdata` relative to its working folder. Fix: each
  deck runs inside its run folder.
- **Cell netlists without their leaves.** A '%' in a second-expansion patsubst, and a kit-cell regular
  expression that matched to the file's last `.ends`. Fix: leaves named by a foreach; kit cells copied line
  by line.
- **Tuning points stepped in one transient read 14 MHz low.** Band 9: 4.9584 against 4.9726 GHz settled; gain
  78 against 104 MHz/V. Cause: the varactor gates sit behind 46 kohm on about 260 fF. Fix: each tuning point
  is its own run from its operating point.
- **The step response rode on the loop's start-up.** VTUNE rose 44 mV after a REF delay that must lower it.
  Cause: the MASH pattern's mean (+0.25 ns against REF) and the loop's own settling. Fix: the step after the
  locked cycles, the response against an unstepped reference (now the model from the transistors' state).
- **The pump slept through the first seven locked cycles.** VTUNE flat for 70 ns after FLAG, then +90 mV.
  Cause: the pump enabled at FLAG; its bias needs 70 ns. Fix: EN high from the start with VT_HOLD until FLAG,
  CPOUT held at its model value through a switch FLAG opens.
- **The stepped run ended before its last window.** Its length counted from release, not from the aligned
  edge. Fix: the length counts from the aligned edge.
- **BAND_ERR at ff_cold on the resized VCO.** One proportional step of the amplitude code left the search at
  1.8 Vpp (code 20 gives 1.82 Vpp, code 11 1.24), and the push to 1.2 Vpp (+100 MHz) outran one re-close.
  Fix: the calibration repeats until within 5 % of 1.2 Vpp (at most four runs).

## Spur bench

- **The closed loop needed 1.5 us to settle.** 233 core-seconds for 1.5 us from REF's phase. Cause: the lock's
  static phase error (about 50 ps) pulled in at the loop's bandwidth. Fix: two open-loop runs find the
  zero-charge phase; the closed run starts there and settles in 20 cycles (25 s).
- **VCO runs on the whole chain cost 22 s each.** The MMD, PFD, pump and bias are solved though off the tank's
  nets. Fix: `benches/spur/vco.sp`, the tank's nets only: 6.6 s, f the same to 2 kHz.
- **The drift removal took part of the ripple.** A least-squares line is not orthogonal to a sine. Fix: the
  line through the first and last period's means (`meas::harmonic` tcltest).
- **The park slip planted for ref_spur was an error, not a catch.** The slip stops lock at tt and ss_hot, so
  the bench prints no figure. Fix: entry taken out; the circuit fault is lo_buf's Q pair crossed, caught by
  iq_error_corners (`doc/attempts/spur_fault.md`).

## Oscillator: coil, lc_vco, amp_reader

- **The core drew 47 uA at a code meant for 1.5 mA.** The kit's res_high_po ignores `m` and `mult`. Fix: each
  bit's resistor sized by W and L (2200/2^i ohm).
- **The regular-Vt stack starved at 1.8 V.** Two stacked gate drops used all of VDD. Fix: lvt devices.
- **The oscillation died in the low bands.** 4 um bank switches gave the switched MIM a Q near 3. Fix: 16 um a
  unit (Q about 25).
- **The varactor covered 30 MHz, not 100.** cap_var_lvt is not linear in W, and VM multiplies with m. Fix:
  slices of W 5, L 0.18, VM 3 behind 160 fF (now 165 fF).
- **Gain peaked at 140 MHz/V in the top band.** Slices staggered 0.35 V overlapped. Fix: 0.45 V (0.75 / 1.20 /
  1.65 V): 112 MHz/V.
- **The first comparator did not decide.** Inputs at 0.4..0.6 V are too low for an nfet StrongARM. Fix:
  pfet-input StrongARM, NOR latch.
- **The bands missed 4.78 GHz at ff_cold.** First whole run: band 0 from 4.838 GHz (ff_cold), band 15 to 5.053
  (ss_hot). Cause: the tank is mostly MIM, which moves +-11.5 % with the corner. Fix: tt range 4.50..5.19 GHz
  (wider core, CF 13.32 um, bank unit 4.02 um, coupling 165 fF).
- **f moved 1.5 % with the swing.** The C-V curve is averaged over the swing. Fix: sizing at the 1.2 Vpp code;
  coupling cut from 225 to 165 fF so the top gain stays near 120 MHz/V.
- **Band 0 did not reach 1.2 Vpp at ss_hot.** 0.30 Vpp at code 63. Fix: core pairs 80/128 um, pfet bodies
  on SP: 1.2 Vpp at code 44.
- **The varactor gates drifted for 100 ns.** Band 7: 4.8773 GHz at 10 ns, 4.8748 at 83 ns. Cause: the slices
  rectify; the charge leaves through 46k into a 27 uA ladder. Fix: a 90 uA ladder and 13k feeds (0.019 %);
  the vco bench sets the gates' charge before it reads f.
- **The detector's threshold moved from 0.92 to 1.28 Vpp.** Amp bench: 1.067 / 0.919 / 1.275 Vpp. Cause: a
  static replica of the common mode, and an offset current following the corner. Fix: the reference is the
  tank's own average raised by a share of VDD - CM.
- **TGT 7 reachable at ff_cold.** tgt7_margin_mv -92. Cause: three W 2 pfets pulled CMT only 63 % of the way.
  Fix: W 10.
- **The threshold still moved with VDD, then the other way.** 1.149 / 1.093 / 1.209 Vpp with the VDD share
  alone (3026f08); 1.146 / 1.227 / 1.094 with the replica's SPR - CM share alone. Fix: half the offset from
  each: 1.166 / 1.173 / 1.178 Vpp (amp bench, 204d241).
- **The first replica sat 80 mV above the core's SP.** One core device a side at 1/32. Fix: the pairs'
  widths / 16 on 16 x replica arrays.
- **DET_EN = 0 left a path from the tank through the replica.** The bottom switches took AMP alone. Fix: each
  bottom switch takes the inverse of its top switch's NAND(AMP_i, DET_EN).
- **AMP_ERR in one band at ss_hot.** vco bench, a step every 15 ns: band 7's check read 0 at 1.091 Vpp.
  Cause: the envelope had not fallen from AMP_START. Fix: 20 ns a step; the logic waits at least that.
- **"Timestep too small" at a source corner.** A 4 ps step divides the sources' 10 ps grid. Fix: at most
  3.9973 ps.

## Dividers: div2, lo_buf, mmd

- **div2 would not divide with nf = 2 devices.** The kit's wrappers pick a bin of a tenth the current. Fix:
  nf = 1, width by `mult`.
- **div2 decayed to its symmetric state.** 500 ohm loads left the hold pair's gain near 1. Fix: 800 ohm loads,
  VCK about 1.06 V.
- **xschem exit code 10.** Output pins on no device net. Fix: the inverters drive FO and MO.
- **lo_buf converter without gain.** A 0.42/0.84 svt self-biased inverter: gain 1.5 at 2.48 GHz. Fix: lvt n 0.6
  / p 2.5 um.
- **lo_buf duty 56 %, then no LO at ss.** The converter's output fell short of the rails. Fix: a third
  converter stage of the same ratio, a plain 2.5 ratio driver: 50.9 % at tt, 51.2 % at ss.
- **The mmd's P register could lose P in a long reset** (found by reading). Its clock stayed high through the
  reset, leaving a TSPC node floating. Fix: CKP = M3 + NOT(RSTN).CK.
- **div2 decayed at ss_rclo.** Crossing corner: ratio 1.027. Cause: 600 ohm loads there. Fix: 2.85 x 6.5 um
  (775 ohm there); ratio 2 at all seven corners.
- **div2's SPICE level stated old sizes.** Sizes written in two places. Fix: SPICE levels state function and
  ports; reasons for sizes stand beside the devices in the leaves.
- **lobuf bench: no LO at ff_cold with the mmd on CK_MMD.** The operating point failed and dropped div2's
  `.ic`. Fix: the mmd held in reset for 2 ns.
- **lobuf bench: 94.5 deg in the start-up.** The AC coupling (about 5 ns) carried div2's `.ic` offset. Fix:
  `.ic` at div2's mean, measures from LO cycle 25.
- **The mmd bench could not take lo_buf's clock driver alone.** A leaf of another cell is not a cell. Fix: the
  whole lo_buf, only IN switching.
- **lo_buf duty 55.3 % at ss, -40 C** (crossing corner, open). The converter sits at 51.8 % there and the
  driver's svt first stage adds the rest. Three driver resizings (lvt n 1.8 / p 7.5: 41.6..46.5 %; p 10:
  45.3..49.7 %; p 10 and p 32 last: 47.7..54.6 %) were not kept; no row binds duty (`signoff/pending`).
- **div2 ran free at ss_hot with latch pairs W 4, L 0.3.** Four times the gate load: the latch rang at
  1.75 GHz. W 3.4 / L 0.25 divided but cost a third of the swing at ss_hot; not kept (attempt 3 of
  `doc/attempts/iq_error_mismatch.md`).

## PFD, pump, filter, bias

- **Window comparator stuck.** ngspice names are case-insensitive: inner `tl`, `nb` were the ports `TL`, `NB`.
  Fix: distinct inner names.
- **DN 7 % above UP.** The reference cascode in triode. Fix: 16 kohm self-bias resistor: 0.66 %.
- **DN 5 % under UP at the window's ends at ss_hot, code 7.** 0.38 V for four devices in series. Fix: sources
  and cascodes 1.5 times wider, steering switches twice: 0.34 / 1.05 / 0.21 %.
- **Icp followed bias_gen by -18 / +24 %.** A (VDD - VGS)/R reference: 10.12 / 8.27 / 12.58 uA. Fix: a beta
  multiplier with start-up (f9fdba1): 10.362 / 10.957 / 9.242 uA, 2.5 % over the supply; the pump table then
  holds Icp x Kvco,I within -12.1..+12.9 %.
- **The first beta multiplier barely moved with the corner.** A single W 4 device sat in another model bin
  from the W 1 diode. Fix: units of one size (M2 four M1), L 8 for about 0.45 V of overdrive.
- **The output mirror lost 5 % at the pump's 0.25 V node.** DIBL in an L 2 device. Fix: W 16 / L 8:
  out_ratio 0.977 at ss_cold.
- **TUNE_HI never rose at ss, -40 C, 1.71 V** (crossing corner). svt pfet loads needed 1.26 V of |VGS|. Fix
  (bce178e): lvt loads, a second stage copying the load, the tap switch W 10: thresholds within 3 mV of 2/9
  and 7/9 VDD at seven corners (row window_hi_trips_crossings).

## Logic: the MASH

- **The mean of y over 2^16 cycles missed 1e-5.** A window mean is exact only to about 1/K, and the window
  skipped the first y that carries frac. Fix: window from the second edge after reset: largest 8.6e-6.
- **The co-simulated sequence differed from the RTL's.** The adc_bridge's X between thresholds made 0 -> x and
  x -> 1 two rising edges. Fix: an input is 1 only when a clean 1 (`=== 1'b1`).
- **A check deck passed with a failed measure.** A failed `meas` makes no vector, and `if` on it is false.
  Fix: results preset so a failed measure fails the deck.

## Logic: katydid_ctrl and its bench

- **Reset checks failed with every output known.** Icarus 13's `$isunknown` of a concatenation. Fix: test the
  reduction XOR for X.
- **Outputs X 2 ns into the power-on reset.** A reset low from time zero makes no edge. Fix: rst_n starts high
  and falls at 1 ns.
- **The bench hung to its time-out.** Icarus schedules no event on a queue's size. Fix: poll on REF edges.
- **Icarus stopped on an assertion.** A task with a queue output. Fix: a module queue.
- **A push case went the other way.** Band 9 sat 1.2 MHz from the race's threshold, within the MASH's wander.
  Fix: cases chosen so every race is decided by 5 MHz or more.
- **VTUNE left the window for 0.3 us at every close.** The parked PFD holds UP high, so the first FDIV edge
  paired with the REF edge 6 ns before it. Fix: release on REF's falling edge, VT_HOLD low on the next rise.
- **Two LOs locked one band below the nearest.** Near ties (0.3 and 1.2 MHz from the threshold) against the
  race's 1.2 MHz resolution. Fix: none in the logic (both lock in the window); the bench accepts a band within
  3 MHz of the nearest's distance.
- **The race's threshold was biased by the release latency** (found by reading). The first FDIV edge comes 15
  I periods after release: 0.16 % low. Fix: race word N_t + (N_t - 15) / 256.
- **The logic parked with the pump off.** Model bench: VTUNE at 0 V through calibration and search, BAND_ERR.
  Cause: the cell parks only with EN (CP_EN) high; the logic bench's model parked on VT_HOLD alone. Fix:
  CP_EN = 1 whenever EN = 1; the bench's model follows the cell.
- **Tool warnings on the first compile.** Icarus' constant selects in always_*, slang's asynchronous load.
  Fix: named slices and continuous assignments.
- **LOCK while the loop still pulled in** (model bench, ss_hot). Channel 22 transmit: LOCK with |REF - DIV| up
  to 1.048 ns. Cause: the detector counted from the close. Fix (001e57b): it starts T_LSETTLE = 400 REF cycles
  after the close.
- **A phase jump in lock stepped the band.** The window comparator was read in the one cycle LOL rose. Fix: a
  rail must stand T_RAIL_LOL = 8 cycles.
- **The search kept the band below the nearest in 2 to 3 LOs a corner** (model bench, d31f681). CAL 1 moved
  the band after the decision. Fix: the band pick at the calibrated code (31f8348); lock 29.32 -> 42.88 us.
- **Every race read fast, up to 1.6 MHz.** The MASH's first two cycles carry no fraction, and the first
  stage's remainder keeps back 0..1 I period. Fix: race word + 2 F / 256 + 1/512.
- **The park voltage biased the pick upward.** VT_HOLD parks 7..14 mV below the centre. Fix: PARK_C = 2.0 MHz;
  the bench's model parks at 0.8904 V behind 7.3 kohm.
- **The pick's word and a larger core missed setup in the flow.** -2.36 ns at 31f8348, -0.06 ns at e509343.
  Fix: the race word in two register stages (e509343); UP, DN straight to their sample flops (b6b9228).

## Logic: the I/Q monitor

- **No register address was free.** Fix: `bus_addr[4:0]`, IQ at 16, IQ_READ at 17.
- **The check deck read 0 with VALID 1.** d_dff set and reset on a pull-up (active high). Fix: a pull-down.
- **The check deck's result line printed lists.** `$&` of names that are also digital nodes. Fix: o_ names.
- **The bench's pass words printed empty.** Icarus 13's string ternary. Fix: if/return.

## Logic: the flow (OpenROAD on sky130hd)

- **The MASH's adds missed FDIV's 8.5 ns by 9 ns.** The platform maps adds to fa_1 ripples. Fix:
  `ADDER_MAP_FILE :=`.
- **ABC folded every faster add back into a ripple.** opt_share merged the carry-select pairs. Fix: 5-bit
  blocks `mash_add5` kept as modules: 1.90 ns of slack.
- **The monitor's CMP ran through the reading's adder.** Fix: both sums from registers, CMP picks one.
- **REF -> FDIV paths judged against 0.5 ns.** Unrelated clocks of 10 and 8.5 ns. Fix: max delays from the
  release scheme (10 ns word, 5 ns resets).
- **s_ud's reset release met REF_DLY 1.5 ns later.** Fix: multicycle 2 to the second REF_DLY edge.
- **The flow ran 11.3 min, over its 10.** Router repairs of the failing paths. Fix: with the paths met, 9.1 min.
- **The flow bench's reasons went missing.** `die` inside `$( )`. Fix: the stopping function prints its reason.
- **The monitor's TAP missed a quarter period.** `make -s flow` at d87cc36: setup -0.68 ns. See 'The
  comparators decided before SEL had settled' (Monitor) for the fix.

## Behavioural loop model

- **Edge offsets on an 80 ps grid.** `meas` keeps 7 digits. Fix: each offset measured as a difference.
- **Extra `name = value` lines.** Fix: measures redirected; the title without "=".
- **d_osc warned of frequency 0 at DC.** Fix: 1 Hz at 0 V in its table.
- **9 s for 2 us of loop.** TMAX = TSTEP. Fix: `.tran 1n tstop 0 0.5n`: 16 us in 2.3 s.
- **`limit()` in a B source.** ngspice has none. Fix: `min(max())`.
- **Copied decks found no .osdi.** Relative to the netlist's folder. Fix: the make rules rewrite the path.
- **The MASH's reset raced fdiv's x -> 0.** Fix: released by the counter on the 12th I edge.
- **Two Icarus images in one deck.** ivlng runs one. Fix: one image, `model/loop_cosim.sv`.
- **Time reversals in the Icarus shim.** A rejected analog step after d_cosim advanced. Fix: reltol 1e-3,
  0.5 ns maximum step; the bench counts reversals and fails a run past 0.25 ns.
- **A tank run stopped at 31.7 ns and the check passed it.** Fix: the log check matches both abort messages.
- **The swing is not proportional to the code.** Band 8: nothing below code 8, then saturating. Fix:
  Vpp = vm (1 - exp(-(AMP - a0)/ac)) per band.
- **The push is not linear in the swing.** Fix: a cubic in (Vpp - 1.2 V).
- **FDIV lost an edge as LOCK rose.** d_cosim's output delay let LOCK displace a pending FDIV edge. Fix: 1 ps
  in d_cosim, the divider's delay in a d_buffer.
- **The swing fit stopped at ss_hot** (first-cut VCO: one oscillating code). Fix: three points at least.
- **No frequency in band 0 at ss_hot.** 20 cycles ran past the 10 ns run below 4.35 GHz. Fix: 16 cycles.
- **The deck hung at 0 s.** ivlng takes at most 32 outputs. Fix: the rate as one 5-bit code.
- **A stopped d_osc did not restart where it stopped.** Fix: it never stops; the divider counts held edges.
- **A 2 or 5 ns maximum step reversed time by up to 1.6 ns.** Fix: 0.5 ns; `minbreak` not used.
- **The amperr bench's fixed codes missed the TGT 3 threshold at ff_cold** (518be4d). Fix: the logic's search
  at TGT 3 beside a swing deck (06cf6ac).

## I/Q

- **I/Q error 9.1 deg under mismatch, nearly all from lo_buf** (open). iq bench, 30 samples, schematic div2:
  worst 9.13 deg, signed sigma 2.57 against div2's 0.53. Cause: each single-ended AC-coupled converter adds
  about 1 deg of sigma and turns div2's mismatched edge shapes into delay (1.3..1.9 times div2's error). A
  redesign with a limiting pre-amplifier reached 2.45 deg on the extracted div2 (f77b831) and was not kept
  (below); the product keeps the first lo_buf (`doc/attempts/iq_error_mismatch.md`). Layout: 2 fF of extra
  wire on one latch's outputs is 1.8 deg at the mixer.
- **The loop bench at ff_cold ran past its time-out with the redesigned lo_buf.** Band 8's chain deck found no
  operating point in 600 s. Cause not found. Fix: lo_buf back to its first cut.

## Layout

- **Devices drawn without contacts.** `units microns` before the kit's generators. Fix: `units internal`.
- **The top cell held one latch under a path as its name.** `save` by path renamed it. Fix: no save by path;
  the slave placed with `h`.
- **Metal notches beside contacts.** Fix: straps 0.36 um, tracks 0.5 um: DRC clean.
- **The loop's benches still simulated the schematic divider.** The library's netlist key applied. Fix:
  `netlist = ""` for div2.
- **The drawn divider put 0.33 deg between the LOs.** lo_iq_deg 90.337 (65cd71c): I and Q tracks side by side,
  unequal lengths. Fix: QP QN | DN DP between three shields, lengths equalised (cb86c93): 90.131.

## Cost

- **A step after one locked cycle drew less response.** step_error_pct 10.54 against 5.16. Fix: the step
  after five, then (one-run bench) after ten locked cycles.
- **The vco bench's VTUNE holds could not be shortened.** f 1.1..1.4 MHz off 10 ns after a step. Fix: each
  window point its own run with the gates' charge set.
- **KLU aborted runs** (chain deck at ss_hot; transistor deck at ff_cold, 9315d9a): "out of range for cosh" in
  the varactor's source. Fix: Sparse 1.3 (d492d6b).
- **The loop bench's unstepped transistor copy cost 10 core-minutes a corner.** Fix (5c80fd1): one transistor
  run and the model from the transistors' state at the step; step_error_pct 2.72 against 6.14 at tt.
- **Device bypass moved the transistors' VCO by 20 ppm.** step_error_pct 3.214 against 2.720 (1aaff65). Fix:
  no bypass.
- **One ngspice run a measurement cost as much as the transient** (bd7edaf, 24.3 core-minutes). About 1 s of
  netlist reading a run. Fix: one run a band, `alter` between measurements.
- **Repeated comparator clocks moved the calibrated code** (c59e6fc). Each decision's kick. Fix: one clock a
  trial (5703960).
- **A reading at 3.7 ns took a 1 for a 0.** The swing builds for 5 ns. Fix: no 0 before 5.7 ns.
- **Early clocks bounded at tt took 0 for 1 at ss_hot** (5703960). Fix: bounds g0 from ss_hot, last clock
  17.7 ns (40f5918).
- **ngspice control-script pitfalls.** A `let` named after a node replaced it; a `stop` set after a run is
  ignored; a trial paused at its end stopped the next run; pulse sources kept their last setting. Fix: own
  names, every stop set before the first run, trials 0.1 ns past their last stop, pulses reset.
- **A window read after a VTUNE step missed its settled f by 0.7 MHz.** Fix: each window point from its own
  operating point: within 0.16 MHz.
- **The f window ended before its 21st crossing at ss_hot** (f6d27b0). Fix: 5.0 ns window.
- **The vco bench's core time was counted short** (1806e19). Runs started in the background were never waited
  for. Fix: each run through a pipe, closed at its end (8411749).
- **A 1 ns step in the cold starts left the amp fault uncaught** (CI of 6250c6e). The shim stepped back 316 ps.
  Fix: 0.5 ns again (062ce29).

## Monitor: iq_monitor and its selftest

- **A restored XOR read +5 deg as +7.4.** Each stage whose edges are not much shorter than the ~100 ps pulses
  stretches the duty's deviation. Fix: the XOR node averaged as it is.
- **A one-sided transmission-gate XOR read 17 deg apart between A = I and A = Q.** Fix: eight gates, each input
  both steering and passed.
- **The selected XOR read 28 taps high at ss_hot through 10 kohm.** Fix: a larger first resistor.
- **A ladder tap settled in 4 ns, not 1.** The ends' 270 fF. Fix: narrow ends (later the R-2R DAC).
- **SETTLE 2 read 1 deg as 6 counts.** The averager's slow pole is 6 ns. Fix: SETTLE 3.
- **The DAC's code-32 step read 0.90 LSB.** The drivers' resistance in each 2R leg. Fix: rungs of one unit and
  half a driver: 0.985 at tt.
- **The monitor's benches cost several core-hours** (first block, 37 REF cycles a measurement). Fix: the fast
  block, 16 REF cycles (`doc/attempts/monitor_cost.md`).
- **The fast averager read +5 deg as +6.1 through 5 kohm** (78656ea). Fix: 20 kohm into 75 fF, 50 kohm into 15 fF.
- **The comparator kicked its node by 100 mV p-p.** Fix: a 1/0.15 um input pair.
- **The readings' gain grew to 1.64 at ss_hot** (open). The XOR node's ~100 ps pulses become triangles on slow
  edges. Partial fix: stronger input gates, smaller XOR gates: 1.12 / 1.33 / 0.93 (open-loop deck); F25 asks
  1 +- 0.10 (`doc/attempts/selftest_5deg.md`).
- **The monitor in the loop deck cost the loop bench too much.** 44.7 core-minutes at ff_cold with it in
  every deck. Fix: the monitor in `spice/pll_top.spice`, off in lock (10856f1); still 30.9 core-minutes at tt
  (cost-whole-run open).
- **The comparators decided before SEL had settled.** A SEL step takes 1.10 ns at ss_hot; SEL arrives 2.2 ns
  after CLK's rise, leaving 1.0 ns. A 3/4-period clock (3effce8) left CMP 1 ns before the next rise. Fix:
  decision on CLK's fall, the logic skipping the decision after a SEL step (bad89a6, 140d914): setup 0.183 ns.

## Phase noise and the noise budget

- **The pn bench picked its band at 2 Vpp.** Fix: bands 0 and 15 brought to 1.2 Vpp first.
- **The pn bench's calibration reached code 1 at ff_cold.** A straight line through two high codes. Fix: Vpp
  taken proportional to the code, step after step.
- **The budget read the pump at 2.1 ps.** Flicker scaled by the on-share d instead of d^2. Fix:
  S_cp = d^2 (S - S_w) + d S_w: the pump 0.46..0.47 ps at tt.
