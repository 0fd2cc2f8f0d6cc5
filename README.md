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

Figures from `signoff run signoff/katydid.toml` as `.ci/run` ran it in a clean clone of 670b6b6 (2026-12-24,
empty HOME), unless a row says otherwise. div2 is drawn and simulated extracted; the other blocks are
schematic; "model" is the behavioural loop fitted at the corner; the logic's rows are routed. "met" is met at
every corner the row asks for; the rest is on `signoff/pending`. Block notes: `doc/notes/`; datasheet:
`doc/datasheet.md`.

| row | limit | figure (corner) | bench, netlist | status |
|---|---|---|---|---|
| lock_ch26_tt | <= 1.0 ns | 0.574 ns (tt) | loop, transistors from lock (the monitor off in the top deck), div2 extracted | met |
| lock_ch26 | <= 1.0 ns | 0.574 (tt), 0.562 (ss_hot), 0.580 (ff_cold) | loop, every corner | met |
| model_phase_step | <= 20 % | 1.58 (tt), 3.21 (ss_hot), 4.38 (ff_cold) | loop: one transistor run, the 1 ns REF step after ten locked cycles, against the model started from the transistors' state at the step | met |
| bands_low | <= 4.78 GHz | 4.4946 (tt), 4.2966 (ss_hot), 4.7277 (ff_cold) (CI of c8e02e4) | vco, schematic VCO loaded by extracted div2, settled f | met |
| bands_high | >= 4.98 GHz | 5.1771 (tt), 5.0045 (ss_hot), 5.3802 (ff_cold) (CI of c8e02e4) | vco: each measurement a short run from its operating point | met (24.5 MHz to spare at ss_hot) |
| band_overlap | >= 0.3334 | least 0.554 (tt), 0.423 (ss_hot), 0.558 (ff_cold) (CI of c8e02e4) | vco | met |
| swing_calibrated | 1.0..1.4 Vpp | 1.141..1.302 (tt), 1.080..1.266 (ss_hot), 1.209..1.356 (ff_cold) (vco bench at 2a2403e and in the CI of c8e02e4) | vco, each band at both window ends at the calibrated code | met at the three corners; 1.114..1.342 at ss, 1.71 V, -40 C (by hand, 2a2403e) |
| div2_toggles_1vpp | 1.999..2.001 | 1.99999..2.00002 at 4.78 and 4.98 GHz, every corner; 0.839 Vpp out at ss_hot, 4.98 GHz | div2, extracted | met |
| div2_drawn_toggles_1vpp (`signoff/div2.toml`) | 1.999..2.001 | DRC clean, LVS match, the row met at every corner | div2's own configuration, extracted | met (SIGNOFF PASS) |
| iq_error_mismatch | <= 2.0 deg | worst 1.731 deg (sample 3), 0 of 30 above 2.0 | iq, 30 fixed-seed mismatch samples at tt, extracted div2 | met |
| iq_error_corners | <= 2.0 deg | 0.176 (tt), 0.295 (ss_hot), 0.123 (ff_cold) | iq, extracted div2 | met |
| monitor_accuracy | <= 1.5 deg | none in the run; two samples at tt read 1.16 and 0.51 deg (`benches/iq.tcl monitor` on 140d914, the first-cut divider and buffer) | monitor bench, not in the run: 6.2 core-minutes a sample | pending |
| selftest_late_5deg | 3.5..6.5 deg | +4.50 (tt), +6.00 (ss_hot), +4.50 (ff_cold) | selftest: the monitor and its logic on synthetic lines at 2.403 GHz, schematic | met |
| selftest_early_5deg | -6.5..-3.5 deg | -4.50 (tt), -6.00 (ss_hot), -4.50 (ff_cold) | selftest | met |
| selftest_flags_5deg, selftest_quiet_1deg | 2; 0 | 2 and 0 at every corner (1 degree reads +-1.00 / +-1.75 / +-0.75) | selftest | met |
| selftest_garbled | 2 | 2 at every corner (I missing and a 1.8 GHz LO also invalid, no row) | selftest | met |
| ref_spur | <= -40 dBc | -115.6 (tt), -113.8 (ss_hot), -114.7 (ff_cold) | spur: PFD, pump, bias, filter on transistors, behavioural VCO of the measured gain | met |
| lock_time | <= 100 us | 42.87 us for all 32 LOs at tt and ff_cold, 26.23..42.87 at ss_hot, each a true lock; the nearest band in 32 / 32 / 31 (one within 30 mV) LOs | model: blocks measured on transistors, fitted model, the logic in d_cosim | met |
| amp_error_flag | = 1 | 1 at every corner (TGT 7) | amperr: band 8 on transistors, fitted, the model's TGT 7 cold start to the first calibration's end | met |
| amp_tgt7_margin | >= 100 mV | 319.4 (tt), 365.6 (ss_hot), 261.0 (ff_cold) | tgt7: one tank at band 15, code 63, VTUNE at the window top, amp_reader at TGT 7, schematic | met |
| jitter | <= 3.0 ps | 1.53..1.59 (tt), 1.44..1.57 (ss_hot), 1.31..1.54 (ff_cold) over the 32 locks (estimate; the VCO's noise simulated by the bench at three lock points, -115.2..-115.5 dBc/Hz at 1 MHz at tt) | model: noise budget (`model/noise_budget.py`) with the corner's measured filter | met |
| vco_phase_noise (stretch) | <= -108 dBc/Hz | -114.6 (tt), -114.1 (ss_hot), -116.6 (ff_cold) at 1 MHz (estimate) | pn: impulse sensitivity and .noise, schematic VCO | met |
| power_locked | <= 22 mW | 18.39 mW (tt): VCO 2.69, div2 3.79, lo_buf 10.83, mmd 0.55, pump 0.41, pfd 0.08, bias 0.03, monitor off 0.004 | loop, transistors, current by block | met |
| power_locked_corners (stretch) | <= 22 mW | 18.39 (tt), 15.05 (ss_hot), **22.16** (ff_cold: div2 5.00, lo_buf 13.27) | loop | **missed** at ff_cold (stretch; pending) |
| logic_tests | 0 failures | 0 (MASH, ctrl, monitor-logic and lock-window benches) | rtl | met |
| logic_setup_slack, logic_hold_slack | >= 0 ns | 0.119 ns setup, 0.0813 ns hold (slow and fast sky130hd libraries, 5 % derate, FDIV at 8.5 ns, the monitor's LO/16 at 6.4 ns) | flow: OpenROAD, routed | met |
| logic_drc | 0 | 0 | flow, routed GDS | met |
| logic_power (stretch) | <= 22 mW | 1.71 mW in lock (typical library, the lock bench's VCD of the routed netlist, four clock gates) | flow | met |
| goal power_total_mw | <= 22 mW | 18.39 + 1.71 = 20.10 mW | goals | met |
| div2_toggles_1vpp_crossings, window_hi_trips_crossings (the project's own, `signoff/crossings.toml`) | 1.999..2.001; 0.765..0.790 of VDD | met at ss_cold, ff_hot_lowv, ss_rclo, ff_rchi (CI of 670b6b6) and ff_hot_highv (d7eb25c) | div2 and cpump_window benches at five crossing corners | met |
| mmd_modulus_p7..p10_crossings, mmd_no_wrong_cycle_crossings (`signoff/crossings.toml`) | 16 + P +- 0.05; 0 | 22.998 / 24.003 / 24.997 / 26.003, 0 wrong cycles at ff, 1.89 V, 85 C (1559e69; 8 / 10 before) | mmd, at ff_hot_highv | met |
| swing_calibrated_crossings (`signoff/crossings.toml`) | 1.0..1.4 Vpp | 1.047..1.189 at ff, 1.71 V, 85 C (crossing run of f66af68; 0.978..1.121 before 2a2403e) | vco, at ff_hot_lowv | met |
| amp_hi_below, amp_hi_above (`signoff/katydid.toml`) | 0; 1 | 0 at AMP 15, 1 at AMP 21 at tt through pll_top's ports (faa757d); 0 / 1 at ss_hot (AMP 30 / 35) and ff_cold (7 / 13) | amp_top: pll_top, band 8, DET_EN high, DET_CLK 50 MHz, TGT 3; at tt in the run | met |

Channel 11 receive (`make ch11`, below): locked at tt, 0.288 ns.

Whole run (`/usr/bin/time -v`, `signoff run -j 8`), clean clone of 670b6b6: exit 0, spec stage 3063 s, fault
stage 239 s, `make test` 3340 s, 55.7 min, 366.8 core-minutes; the three planted faults failed their rows;
`signoff/crossings.toml` and `signoff/div2.toml` SIGNOFF PASS. The landing run of 99506ef ran past CI's 7200 s.
The clean-clone run of c8e02e4 (the small configurations in a two-core lane beside katydid's, patience 2)
ended with exit 0 in 1:43:57, 744.4 core-minutes: katydid SIGNOFF OPEN (only monitor_accuracy, pending; three
faults caught, 286 s), crossings and div2 SIGNOFF PASS (`signoff/pending` cost-whole-run, `doc/attempts/cost.md`).

## Channel 11 receive (`make ch11`)

`make ch11` runs the loop bench at channel 11 receive (N = 24.03: LO 2.403 GHz, the lowest LO and fraction) at
tt on the sign-off netlists (div2 extracted); it is not part of `make test`. On the tree of 6e51f31
(`KATYDID_CHANNEL=ch11_rx signoff sim signoff/katydid.toml loop --corner tt`, 18.8 min of wall time, 20.2
core-minutes; schematic blocks, div2 extracted, transistors from lock): **locked** in band 8 at amplitude code
18 (1.182 Vpp), VLOCK 0.8132 V, ICP code 3; pfd_error_ns 0.288409, power_mw 16.5953, step_error_pct 3.04698.
signoff prints them under channel 26's row names.

## Sign-off

`signoff` is this workplace's sign-off command (`signoff help`), not part of this repository. Only a run whose
last line is `SIGNOFF PASS` is signed off; while rows are open it ends `SIGNOFF OPEN` and everything that fails
is on `signoff/pending`, which `make test` prints.

## Use

Tools: ngspice 45, xschem, OpenVAF, Icarus Verilog, Yosys, OpenROAD-flow-scripts with OpenROAD and KLayout
(under `$FLOW_HOME`), the sky130A kit under `$PDK_ROOT`, and `signoff`.

- `make lock`: netlists the schematics and runs the loop bench at tt.
- `make test` (what `.ci/run` calls): netlists, the tcltest tests (`tests/cases/`), `signoff run` of
  `signoff/katydid.toml` (its rtl bench runs `make rtl-tests`), `signoff/crossings.toml` and
  `signoff/div2.toml`, then prints `signoff/pending`.
- `make ch11`: the loop bench at channel 11 receive, tt (above).
- `make flow`: the logic through OpenROAD-flow-scripts on sky130hd, its slack, DRC markers and power
  (`doc/notes/flow.md`; about 10 min).
- `make rtl-synth`, `make rtl-plot`, `make model-bench`, `make model-plots`, `make model-coldstart-plot`:
  `doc/notes/logic.md`, `doc/notes/model.md`.

## Layout of the repository

`xschem/BLOCK/` leaf schematics · `spice/` SPICE levels and the top (`pll_top.spice`) · `rtl/` the logic ·
`flow/` its OpenROAD flow · `tb/` logic benches, behavioural analog model, d_cosim wrappers · `model/`
Verilog-A VCOs, loop and cold-start decks, filter and pump-table scripts, noise budget, phase-noise estimate ·
`benches/` block decks and the vco, pn, loop/model, spur, iq and selftest benches · `tcl/` shared measurements
and deck writers with tcltest tests · `tests/faults/` planted faults · `signoff/` configurations, locked limits
copies, pending list · `doc/` datasheet, notes, plots, design notes (`doc/design-notes.md`), review table
(`doc/design_review.rst`), blocks and ports (`doc/blocks.md`), crossings (`doc/crossings.md`), attempts.

## Plots

- `doc/plots/vco_tuning.png`: every band's tuning over each corner's window at the calibrated code
  (schematic, div2 extracted; the vco bench in the CI run of 670b6b6; `benches/plot_tuning.py`).
- `doc/plots/loop_tt_lock.png`, `doc/plots/loop_tt_step.png`: the transistor loop at tt, channel 26 transmit,
  from the settled model state, and its VTUNE response to the 1 ns REF step against the model's (schematic,
  div2 extracted, and model; the loop bench in the CI run of 670b6b6; `benches/plot_loop.py`).
- `doc/plots/model_coldstart_cs26tx.png`: a cold start of channel 26 transmit at ss_hot (model; the model
  bench's deck in the CI run of adf7286, rerun by `make model-coldstart-plot`).
- `doc/plots/logic_coldstart.png`: the logic's cold start around its behavioural analog model (RTL bench;
  `make rtl-plot` at 2fbae1d).
- `doc/plots/model_lock.png`, `doc/plots/model_step.png`: the behavioural loop settling at channel 26 and its
  1 ns step response at the model's example values (model; `make model-plots` at 2fbae1d).
- `doc/plots/pn_by_source.png`: phase noise at I by source at tt's highest Icp x gain lock, an estimate
  (model; the model bench in the CI run of 670b6b6; `model/noise_budget.py --plot`, `doc/notes/noise.md`).
- `doc/plots/div2_layout.png`: the drawn divide-by-two (`make layout-plot` on the layout of 7a46466,
  `layout/plot_layout.py`).
