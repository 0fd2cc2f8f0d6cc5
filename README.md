# katydid-lo

katydid-lo is a quadrature LO synthesizer IP for the 2.4 GHz IEEE 802.15.4 (ZigBee) transceiver of a
low-power SoC, on SKY130 at 1.8 V. It is a fractional-N charge-pump PLL: a 100 MHz reference, a
complementary LC VCO at 4.806..4.960 GHz with a 4-bit MIM band bank and a split varactor, a CML
divide-by-two that gives I and Q at 2.403..2.480 GHz, LO buffers into the mixer, and a TSPC
multi-modulus divider (moduli 23..26) driven by a second-order MASH. The VCO has no tail source: its
amplitude is set by switched res_high_po arrays above and below the core under a digital calibration,
and its band by a counting search; SystemVerilog logic sequences start-up, calibration and lock.

```
REF 100M ──► PFD ─UP/DN─► CP (Icp per band) ─► LF 3rd order ─VTUNE─┬─► window cmp ─► TUNE_LO/HI
                ▲                                                  ▼
              FDIV ◄── MMD 23..26 (TSPC) ◄─ CK_MMD ◄─┐       LC VCO 4.50..5.19 G ◄─ coil (pi, Q 10)
                │        ▲ P = 24 + y                │        │ BAND[3:0] MIM bank, split varactor
                ▼        │                           │        │ AMP[5:0] res_high_po arrays, no tail
        MASH-2 (FDIV domain)                         │        ├─► amp detector ► comparator ─ AMP_HI
                                                     │        ▼
                                    ÷2 CML (lvt) ─ I,Q ─► LO buffers ─► mixer load (4 × 150 fF)
                                                                   └─► I/Q monitor (four XOR readings, two DACs on LO/16; off in lock)
```

## Results

Figures from `signoff run signoff/katydid.toml` as `.ci/run` ran it in a clean clone of commit 062ce29 (2026-12-23,
empty HOME), unless a row says otherwise. div2 is drawn: every bench simulates
its extracted netlist (wiring capacitance); the other blocks are schematic netlists; "model" is the
behavioural loop fitted at the corner; the logic's rows are the routed netlist. "met" means met at every corner
the row asks for; everything else is on `signoff/pending` with its reason. Each block's own figures, with the
command that made them, are in `doc/notes/`; the datasheet is `doc/datasheet.md`.

| row | limit | figure (corner) | bench, netlist | status |
|---|---|---|---|---|
| lock_ch26_tt | <= 1.0 ns | 0.576 ns (tt) | loop, transistors from lock, div2 extracted | met |
| lock_ch26 | <= 1.0 ns | 0.576 (tt), 0.565 (ss_hot), 0.582 (ff_cold) | loop, every corner | met |
| model_phase_step | <= 20 % | 1.92 (tt), 2.33 (ss_hot), 4.00 (ff_cold) | loop: one transistor run, the 1 ns REF step after ten locked cycles, against the model started from the transistors' state at the step | met |
| bands_low | <= 4.78 GHz | 4.4887 (tt), 4.2849 (ss_hot), 4.7283 (ff_cold) | vco, schematic VCO loaded by extracted div2, settled f | met |
| bands_high | >= 4.98 GHz | 5.1748 (tt), 4.9877 (ss_hot), 5.3918 (ff_cold) | vco: each measurement a short run from its operating point, the varactor gates' charge set right | met (7.7 MHz to spare at ss_hot) |
| band_overlap | >= 0.3334 | least 0.553 (tt), 0.414 (ss_hot), 0.578 (ff_cold) | vco | met |
| swing_calibrated | 1.0..1.4 Vpp | 1.106..1.285 (tt), 1.086..1.300 (ss_hot), 1.132..1.308 (ff_cold) | vco, each band at both window ends at the calibrated code (amp_reader's replica reference) | met |
| div2_toggles_1vpp | 1.999..2.001 | 1.99999..2.00002 at 4.78 and 4.98 GHz, every corner | div2, extracted | met |
| div2_drawn_toggles_1vpp (`signoff/div2.toml`) | 1.999..2.001 | DRC clean, LVS match, the row met at every corner | div2's own configuration, extracted | met (SIGNOFF PASS) |
| iq_error_mismatch | <= 2.0 deg | worst 5.09 deg (sample 1), 12 of 30 samples above 2.0 | iq, 30 fixed-seed mismatch samples at tt, extracted div2 | **not met**: three attempts in `doc/attempts/iq_error_mismatch.md` |
| iq_error_corners | <= 2.0 deg | 0.080 (tt), 0.121 (ss_hot), 0.059 (ff_cold) | iq, extracted div2 | met |
| monitor_accuracy | <= 1.5 deg | none | monitor bench (built, `benches/iq.tcl monitor`), not in the run: cost (`doc/attempts/monitor_cost.md`) | pending |
| selftest_late_5deg, _early_5deg, _flags_5deg, _quiet_1deg, _garbled | as the limits | none in the run; a debug run of the late5 case at tt read +6.0 deg, valid and flagged (`doc/attempts/monitor_cost.md`) | selftest bench (built), not in the run: cost | pending |
| ref_spur | <= -40 dBc | -119.3 (tt), -119.3 (ss_hot), -115.1 (ff_cold) | spur: PFD, pump, bias, filter on transistors, behavioural VCO of the measured gain | met |
| lock_time | <= 100 us | 42.87 us for all 32 LOs at tt and ff_cold, 26.23..42.87 at ss_hot (channels 25 and 26 stay in band 15, with no pair to pick from), each a true lock; the band pick takes the nearest band in 32 / 30 (two within 30 mV) / 32 LOs | model: blocks measured on transistors, fitted model, the logic in d_cosim | met |
| amp_error_flag | = 1 | 1 at every corner (TGT 7) | model | met |
| jitter | <= 3.0 ps | 1.40..1.59 (tt), 1.42..1.58 (ss_hot), 1.33..1.53 (ff_cold) over the 32 locks (estimate, the VCO's noise simulated by the bench at three lock points, -115.3..-115.6 / -114.5..-115.1 / -116.5..-116.8 dBc/Hz at 1 MHz) | model: noise budget (`model/noise_budget.py`) with the corner's measured filter | met |
| vco_phase_noise (stretch) | <= -108 dBc/Hz | -114.4 (tt), -114.5 (ss_hot), -116.4 (ff_cold) at 1 MHz (estimate) | pn: impulse sensitivity and .noise, schematic VCO | met |
| power_locked | <= 22 mW | 16.72 mW (tt) | loop, transistors | met |
| power_locked_corners (stretch) | <= 22 mW | 16.72 (tt), 14.42 (ss_hot), 18.97 (ff_cold) | loop | met |
| logic_tests | 0 failures | 0 (MASH, ctrl and monitor-logic benches) | rtl | met |
| logic_setup_slack, logic_hold_slack | >= 0 ns | 0.420 ns setup, 0.101 ns hold (slow and fast sky130hd libraries, 5 % derate, FDIV at 8.5 ns) | flow: OpenROAD, routed | met |
| logic_drc | 0 | 0 | flow, routed GDS | met |
| logic_power (stretch) | <= 22 mW | 9.52 mW (typical library, 100 MHz, default switching activity; the band pick's registers and adders) | flow | met |
| goal power_total_mw | <= 22 mW | 16.72 + 9.52 = 26.24 mW | goals | **not met** (pending) |
| div2_toggles_1vpp_crossings, window_hi_trips_crossings (the project's own, `signoff/crossings.toml`) | 1.999..2.001; 0.765..0.790 of VDD | met at ss_cold, ff_hot_lowv, ss_rclo, ff_rchi | div2 and cpump_window benches at four crossing corners | met (SIGNOFF PASS) |

Channel 11 receive (`make ch11`, below): locked at tt, 0.288 ns.

Whole run, the clean-clone `.ci/run` of 062ce29 (empty HOME, `/usr/bin/time -v`; `signoff run -j 4`, and
the monitor's design runs on the machine for its first 25 min): exit 0, spec stage 2719 s, fault stage 2218 s
(all three planted faults caught), `make test` 4972 s, 82.9 min of wall time and 16728 s user + 624 s system =
289.2 core-minutes. `signoff run signoff/katydid.toml` ended SIGNOFF OPEN (all that fails is on
`signoff/pending`); `tests/faults/logic_ld_no_fdiv_dly.patch` fails logic_tests, `tests/faults/amp_tgt7_decode.patch`
fails amp_error_flag and `tests/faults/lobuf_q_pair_crossed.patch` fails iq_error_corners;
`signoff/crossings.toml` and `signoff/div2.toml` SIGNOFF PASS. The run of 8411749 took 440.7 core-minutes with
eight benches side by side and other runs beside it. The plan's budget is 200 core-minutes with the monitor's
benches, 135 without them: not met after three attempts (`signoff/pending`, cost-whole-run;
`doc/attempts/cost.md`; `doc/design_review.rst`, F11 and F23).

## Channel 11 receive (`make ch11`)

`make ch11` runs the loop bench at channel 11 receive (N = 24.03: LO 2.403 GHz, VCO 4.806 GHz, the lowest LO
and the smallest fraction) at tt, on the same netlists as the sign-off (div2 extracted); it is not part of
`make test`. Run of 6e4c5ee (2026-12-22, `/usr/bin/time make ch11`: 14.3 min of wall time, 23.4 core-minutes,
schematic blocks, div2 extracted, transistors from lock): **locked**. Band 8 at amplitude code 18
(1.182 Vpp), VTUNE at lock 0.8132 V (window 0.40..1.40 V), gain 93.3 MHz/V at the VCO, ICP code 3
(131 uA); over the ten transistor cycles |DIV - REF| at most 0.288 ns (pfd_error_ns; the limit of lock_ch26 is
1 ns), 16.58 mW, and the 1 ns REF step's VTUNE response within 8.78 % of the model's (step_error_pct). signoff
prints these under channel 26's row names (lock_ch26, power_locked, model_phase_step), since the bench's
figures carry those names; they are channel 11's. With the one-run loop bench (one transistor run, the model from the
transistors' state at the step; `KATYDID_CHANNEL=ch11_rx signoff sim signoff/katydid.toml loop --corner tt`
on the tree of 6e51f31, 18.8 min of wall time, 20.2 core-minutes): the same band, code, VLOCK and ICP code,
pfd_error_ns 0.288409, power_mw 16.5953, step_error_pct 3.04698 (doc/notes/pump.md).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`); it is not part of
this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows are still open
the last line is `SIGNOFF OPEN`: everything that fails is on `signoff/pending`, which `make test` prints.

## Use

Two commands do all set-up on a fresh machine (with the tools of this machine: ngspice 45, xschem,
OpenVAF, Icarus Verilog, Yosys, OpenROAD-flow-scripts with OpenROAD and KLayout (under `$FLOW_HOME`), the sky130A kit under `$PDK_ROOT`, and `signoff`):

- `make lock`: netlists the schematics and runs the loop bench at tt; prints the lock result.
- `make test`: what `.ci/run` calls: netlists, the tcltest tests of the Tcl measurements (`tcl/tests/`),
  `signoff run signoff/katydid.toml` (its rtl bench runs the logic benches, `make rtl-tests`: the MASH, the
  ctrl and the monitor-logic bench), `signoff run signoff/crossings.toml` (the project's own rows at
  crossing corners), `signoff run signoff/div2.toml`, then prints `signoff/pending`.
- `make ch11`: the loop bench at channel 11 receive, tt (above).
- `make flow`: the logic through the stock OpenROAD-flow-scripts on sky130hd (`flow/`: slow and fast
  libraries, FDIV at 8.5 ns), then its slack, DRC markers and typical power, as the `flow` bench prints them
  (`doc/notes/flow.md`; about 9 min).
- `make rtl-synth` (Yosys with its slang front end: no latch, check clean), `make model-bench`,
  `make model-coldstart-plot`: see `doc/notes/logic.md` and `doc/notes/model.md`.

## Layout of the repository

`xschem/BLOCK/` leaf schematics · `spice/` each block's SPICE level and the top (`pll_top.spice`, with the
wiring capacitors of the long nets) · `rtl/` the logic (`katydid_ctrl` and its parts, the MASH) · `flow/` its OpenROAD flow (configuration, SDC, script) · `tb/` its
benches, behavioural analog model and d_cosim wrappers · `model/` Verilog-A VCOs, the loop and cold-start
decks, loop-filter and pump-table scripts, the noise budget and the phase-noise estimate (`model/noise_budget.py`, `model/pn_isf.py`) · `benches/` block decks, the vco bench, the pn bench (`benches/pn.tcl`, phase noise) and the loop/model bench
(`benches/loop.tcl`) with their decks · `tcl/` the measurements and deck writers the benches share, with
tcltest tests · `tests/faults/` planted faults · `signoff/` configurations, locked limits copies, pending
list · `doc/` notes, plots, the design notes and the review table. Blocks and ports: `doc/blocks.md`.
Design failures: `doc/design-notes.md`. Review findings and their coverage: `doc/design_review.rst`.
Clock-domain crossings of the logic: `doc/crossings.md`. Crossing corners: `doc/notes/corners.md`.

## Plots

- `doc/plots/vco_tuning.png`: every band's tuning over each corner's window at the calibrated code
  (schematic; from the `vco` bench's band tables in the clean-clone CI run of bf08a1c, schematic divider; made by
  `doc/plots/plot_tuning.py`).
- `doc/plots/loop_tt_lock.png`, `doc/plots/loop_tt_step.png`: the transistor loop at tt, channel 26 transmit,
  from the settled model state, and its VTUNE response to the 1 ns REF step against the model's (schematic and
  model, div2 extracted; from `signoff sim signoff/katydid.toml loop --corner tt` at 5c80fd1, the one
  transistor run with the model started from its state at the step, doc/notes/pump.md; made by
  `doc/plots/plot_loop.py`).
- `doc/plots/model_coldstart_cs26tx.png`: a cold start of channel 26 transmit through the model at ss_hot
  (model; `make model-coldstart-plot`, doc/notes/model.md).
- `doc/plots/logic_coldstart.png`: the logic's cold start around its behavioural analog model (RTL bench;
  `make rtl-plot`, doc/notes/logic.md).
- `doc/plots/model_lock.png`, `doc/plots/model_step.png`: the behavioural loop settling at channel 26 and its
  response to a 1 ns reference step, at the model's example values (model; made by `model/plot_model.py`,
  see `doc/notes/model.md`).
- `doc/plots/pn_by_source.png`: phase noise at I by source (reference, pump, filter resistors, MASH-2, VCO)
  at tt's highest Icp x gain lock, an estimate (model, with the pump's `.noise` and the VCO's table from the
  pn bench on transistors; inputs from `signoff sim signoff/katydid.toml model --corner tt`; made by
  `model/noise_budget.py --plot`, doc/notes/noise.md).
