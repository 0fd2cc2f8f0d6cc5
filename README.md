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
```

## Results

Figures from `signoff run signoff/katydid.toml` as `.ci/run` ran it in a clean clone of commit bf08a1c
(2026-12-22, empty HOME), on the schematic netlists (no block is drawn yet, so nothing here is extracted).
"met" means met at every corner the row asks for; everything else is on `signoff/pending`. Each block's
own figures, with the command that made them, are in `doc/notes/`.

| row | limit | figure (corner) | run | status |
|---|---|---|---|---|
| lock_ch26_tt | <= 1.0 ns | 0.581 ns (tt) | loop bench, tt, schematic | met |
| lock_ch26 | <= 1.0 ns | 0.581 (tt), 0.567 (ss_hot), 0.593 (ff_cold) | loop bench, every corner, schematic | met |
| model_phase_step | <= 20 % | 5.16 (tt), 3.77 (ss_hot), 5.93 (ff_cold): VTUNE's REF-cycle means over the ten cycles after a 1 ns REF step, transistors against the model | loop bench, every corner, schematic and model | met |
| bands_low | <= 4.78 GHz | 4.4994 (tt), 4.2983 (ss_hot), 4.7348 (ff_cold), band 0 at each corner's TUNE_LO | vco bench, every corner, schematic | met |
| bands_high | >= 4.98 GHz | 5.1881 (tt), 5.0063 (ss_hot), 5.3908 (ff_cold), band 15 at each corner's TUNE_HI | vco bench, every corner, schematic | met |
| band_overlap | >= 0.3334 | least 0.559 (tt), 0.421 (ss_hot), 0.573 (ff_cold) | vco bench, every corner, schematic | met |
| swing_calibrated | 1.0..1.4 Vpp | 1.096..1.259 (tt), 1.025..1.210 (ss_hot), 1.174..1.331 (ff_cold): 96 values, each band at both window ends, at the code the search on the transistor detector picked | vco bench, every corner, schematic | met |
| div2_toggles_1vpp | 1.999..2.001 | 1.99999..2.00001 at 4.78 and 4.98 GHz, every corner (fed through the tank's 184 ohm a side, loaded by lo_buf) | div2 bench, schematic | met |
| div2_toggles_1vpp_crossings (the project's own, `signoff/crossings.toml`) | 1.999..2.001 | 1.99997 at 4.78 and 4.98 GHz (`signoff run signoff/crossings.toml` in the work tree, 2026-12-22, SIGNOFF PASS) | div2 bench at ss, 85 C, 1.71 V, low res and cap | met |
| iq_error_mismatch | <= 2.0 deg | none: iq bench and drawn divider not built | iq bench | pending |
| iq_error_corners | <= 2.0 deg | none: iq bench and drawn divider not built | iq bench | pending |
| monitor_accuracy | <= 1.5 deg | none: I/Q monitor not built | monitor bench | pending |
| selftest_late_5deg, selftest_early_5deg, selftest_flags_5deg, selftest_quiet_1deg, selftest_garbled | as the limits | none: I/Q monitor not built | selftest bench | pending |
| ref_spur | <= -40 dBc | none: spur bench not built | spur bench | pending |
| lock_time | <= 100 us | 29.31 us for all 32 LOs at every corner, each a true lock (|REF - DIV| < 1 ns and VTUNE inside its window when LOCK rises) | model bench, every corner: blocks measured on transistors, fitted model, the logic in d_cosim | met |
| amp_error_flag | = 1 | 1 (tt), 1 (ss_hot), 1 (ff_cold): cold start with TGT 7 | model bench, every corner | met |
| jitter | <= 3.0 ps | none: noise budget not built | model bench | pending |
| vco_phase_noise (stretch) | <= -108 dBc/Hz | none: pn bench not built | pn bench | stretch, not gating |
| power_locked | <= 22 mW | 16.76 mW (tt) | loop bench, tt, schematic | met |
| power_locked_corners (stretch) | <= 22 mW | 16.76 (tt), 14.28 (ss_hot), 19.03 (ff_cold) | loop bench, schematic | stretch, not gating |
| logic_tests | 0 failures | 0 (the MASH bench, and the ctrl bench: 27 cases around a behavioural model of the analog part) | rtl bench | met |
| logic_setup_slack, logic_hold_slack, logic_drc | >= 0 ns, >= 0 ns, 0 | none: the logic's flow is not built | flow bench | pending |
| logic_power (stretch) | <= 22 mW | none: flow not built | flow bench | stretch, not gating |
| goal power_total_mw | <= 22 mW | none: needs logic_power | goals | pending |

Planted faults (`[[fault]]`, patches applied to a copy): `tests/faults/logic_ld_no_fdiv_dly.patch` (the lock
detector without its FDIV_DLY sample) fails logic_tests; `tests/faults/amp_tgt7_decode.patch` (the
amp_reader's TGT 7 decode made reachable) fails amp_error_flag. The clean-clone run named above was stopped before its fault stage (below); each fault was checked on a copy: the first gives `failures = 3` in `make -s rtl-tests`, the second `amp_error_flag = 0` in the model bench at tt (doc/notes/logic.md, doc/notes/model.md).

Whole run: the clean-clone `.ci/run` of bf08a1c ended SIGNOFF FAIL on one item, the pending row of
model_phase_step, which the stepped run now meets (a row under which nothing fails must be removed); it was
stopped in its fault stage and the row removed (b9bb446). The clean-clone `.ci/run` of b9bb446 (same circuits,
benches and logic) then passed: SIGNOFF OPEN (all that fails is on `signoff/pending`), both planted faults
caught, the crossings row SIGNOFF PASS; `signoff run` 43.4 min of wall time (spec 1838 s, faults 763 s), the
whole `.ci/run` 44.8 min and 283 core-minutes, over the 250 core-minute budget (`doc/design_review.rst`, F11).

## Channel 11 receive (`make ch11`)

`make ch11` runs the loop bench at channel 11 receive (N = 24.03: LO 2.403 GHz, VCO 4.806 GHz, the lowest LO
and the smallest fraction) at tt, on the same netlists as the sign-off (div2 extracted); it is not part of
`make test`. Run of 6e4c5ee (2026-12-22, `/usr/bin/time make ch11`: 14.3 min of wall time, 23.4 core-minutes,
schematic blocks, div2 extracted, transistors from lock): **locked**. Band 8 at amplitude code 18
(1.182 Vpp), VTUNE at lock 0.8132 V (window 0.40..1.40 V), gain 93.3 MHz/V at the VCO, ICP code 3
(131 uA); over the ten transistor cycles |DIV - REF| at most 0.288 ns (pfd_error_ns; the limit of lock_ch26 is
1 ns), 16.58 mW, and the 1 ns REF step's VTUNE response within 8.78 % of the model's (step_error_pct). signoff
prints these under channel 26's row names (lock_ch26, power_locked, model_phase_step), since the bench's
figures carry those names; they are channel 11's.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`); it is not part of
this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows are still open
the last line is `SIGNOFF OPEN`: everything that fails is on `signoff/pending`, which `make test` prints.

## Use

Two commands do all set-up on a fresh machine (with the tools of this machine: ngspice 45, xschem,
OpenVAF, Icarus Verilog, Yosys, OpenROAD-flow-scripts with OpenROAD and KLayout (`/opt/orfs/flow`), the sky130A kit under `$PDK_ROOT`, and `signoff`):

- `make lock`: netlists the schematics and runs the loop bench at tt; prints the lock result.
- `make test`: what `.ci/run` calls: netlists, the tcltest tests of the Tcl measurements
  (`tcl/tests/`), the logic benches (`make rtl-tests`: the MASH and the ctrl bench), `signoff run
  signoff/katydid.toml`, `signoff run signoff/crossings.toml` (the project's own rows at crossing corners),
  then prints `signoff/pending`.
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
decks, loop-filter and pump-table scripts, the noise budget and the phase-noise estimate (`model/noise_budget.py`, `model/pn_isf.py`, the VCO table `model/vco_pn_table.txt` and its generator `model/pn_table.py`) · `benches/` block decks, the vco bench, the pn bench (`benches/pn.tcl`, phase noise) and the loop/model bench
(`benches/loop.tcl`) with their decks · `tcl/` the measurements and deck writers the benches share, with
tcltest tests · `tests/faults/` planted faults · `signoff/` configurations, locked limits copies, pending
list · `doc/` notes, plots, the design notes and the review table. Blocks and ports: `doc/blocks.md`.
Design failures: `doc/design-notes.md`. Review findings and their coverage: `doc/design_review.rst`.
Clock-domain crossings of the logic: `doc/crossings.md`. Crossing corners: `doc/notes/corners.md`.

## Plots

- `doc/plots/vco_tuning.png`: every band's tuning over each corner's window at the calibrated code
  (schematic; from the `vco` bench's band tables in the clean-clone CI run above; made by
  `doc/plots/plot_tuning.py`).
- `doc/plots/loop_tt_lock.png`, `doc/plots/loop_tt_step.png`: the transistor loop at tt, channel 26 transmit,
  from the settled model state, and its VTUNE response to the 1 ns REF step against the model's (schematic and
  model; from `signoff sim signoff/katydid.toml loop --corner tt`, doc/notes/pump.md; made by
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
