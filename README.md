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
              FDIV ◄── MMD 23..26 (TSPC) ◄─ CK_MMD ◄─┐       LC VCO 4.58..5.18 G ◄─ coil (pi, Q 10)
                │        ▲ P = 24 + y                │        │ BAND[3:0] MIM bank, split varactor
                ▼        │                           │        │ AMP[5:0] res_high_po arrays, no tail
        MASH-2 (FDIV domain)                         │        ├─► amp detector ► comparator ─ AMP_HI
                                                     │        ▼
                                    ÷2 CML (lvt) ─ I,Q ─► LO buffers ─► mixer load (4 × 150 fF)
```

## Results

Figures from `signoff run signoff/katydid.toml` as `.ci/run` runs it in a clean clone of this commit
(2026-12-21), on the schematic netlists (no block is drawn yet, so nothing here is extracted), except where a row names
another run. "met" means met at every corner the row asks for; everything else is on `signoff/pending`.

| row | limit | figure (corner) | run | status |
|---|---|---|---|---|
| lock_ch26_tt | <= 1.0 ns | 0.573 ns (tt) | loop bench, tt, schematic | met |
| lock_ch26 | <= 1.0 ns | 0.573 (tt), 0.560 (ss_hot), 0.616 (ff_cold) | loop bench, every corner, schematic | met |
| model_phase_step | <= 20 % | none: the stepped run is not built | loop bench | pending |
| bands_low | <= 4.78 GHz | 4.574 (tt), 4.359 (ss_hot), 4.838 (ff_cold) | vco bench, every corner, schematic | pending (ff_cold) |
| bands_high | >= 4.98 GHz | 5.279 (tt), 5.053 (ss_hot), 5.531 (ff_cold) | vco bench, every corner, schematic | met |
| band_overlap | >= 0.3334 | least 0.594 (tt), 0.460 (ss_hot), 0.647 (ff_cold) | vco bench, every corner, schematic | met |
| swing_calibrated | 1.0..1.4 Vpp | 0.255..1.451, 22 of 91 outside (worst ss_hot) | vco bench, every corner, schematic | pending |
| div2_toggles_1vpp | 1.999..2.001 | 1.99998..1.99999 at 4.78 and 4.98 GHz, every corner | div2 bench, schematic | met |
| iq_error_mismatch | <= 2.0 deg | none: iq bench and drawn divider not built | iq bench | pending |
| iq_error_corners | <= 2.0 deg | none: iq bench and drawn divider not built | iq bench | pending |
| monitor_accuracy | <= 1.5 deg | none: I/Q monitor not built | monitor bench | pending |
| selftest_late_5deg, selftest_early_5deg, selftest_flags_5deg, selftest_quiet_1deg, selftest_garbled | as the limits | none: I/Q monitor not built | selftest bench | pending |
| ref_spur | <= -40 dBc | none: spur bench not built | spur bench | pending |
| lock_time | <= 100 us | none: model bench not built | model bench | pending |
| amp_error_flag | = 1 | none: model bench not built | model bench | pending |
| jitter | <= 3.0 ps | none: noise budget not built | model bench | pending |
| power_locked | <= 22 mW | 16.04 mW (tt) | loop bench, tt, schematic | met |
| power_locked_corners (stretch) | <= 22 mW | 16.04 (tt), 13.71 (ss_hot), 18.85 (ff_cold) | loop bench, schematic | stretch, not gating |
| logic_tests | 0 failures | 0 (the MASH bench; the rest of the logic is not written) | rtl bench | met |
| logic_setup_slack, logic_hold_slack, logic_drc | >= 0 ns, >= 0 ns, 0 | none: the logic's flow is not built | flow bench | pending |
| logic_power (stretch) | <= 22 mW | none: flow not built | flow bench | stretch, not gating |
| goal power_total_mw | <= 22 mW | none: needs logic_power | goals | pending |


## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`); it is not part of
this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows are still open
the last line is `SIGNOFF OPEN`: everything that fails is on `signoff/pending`, which `make test` prints.

## Use

Two commands do all set-up on a fresh machine (with the tools of this machine: ngspice 45, xschem,
OpenVAF, Icarus Verilog, Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`):

- `make lock`: netlists the schematics and runs the loop bench at tt; prints the lock result.
- `make test`: what `.ci/run` calls: netlists, the tcltest tests of the Tcl measurements
  (`tcl/tests/`), the MASH bench (`make rtl-tests`), `signoff run signoff/katydid.toml`, then prints
  `signoff/pending`.

## Layout of the repository

`xschem/BLOCK/` leaf schematics · `spice/` each block's SPICE level and the top · `rtl/` `tb/` logic and
its benches · `model/` Verilog-A VCO, behavioural loop deck, loop-filter and noise scripts · `benches/`
block decks and the loop decks (`benches/loop/`) · `tcl/` the loop bench and its measurements, with
tcltest tests · `signoff/` configuration, locked limits copy, pending list · `doc/` notes, review
table, plots. Blocks and ports: `doc/blocks.md`. Design failures: `doc/design-notes.md`. Review
findings and their coverage: `doc/review.md`.

## Plots

- `doc/plots/loop_tt_lock.png`: the transistor loop at tt, channel 26 transmit, from the settled model state:
  REF and FDIV, DIV - REF in each of the ten cycles, VTUNE (schematic; from the `loop` bench's run in the
  clean-clone CI run of 2026-12-21; made by `doc/plots/plot_loop.py`).
- `doc/plots/model_lock.png`, `doc/plots/model_step.png`: the behavioural loop settling at channel 26 and its
  response to a 1 ns reference step, at the model's example values (model; made by `model/plot_model.py`,
  see `doc/notes/model.md`).
