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

RESULTS_TABLE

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
tcltest tests · `signoff/` configuration, locked limits copy, pending list · `docs/` notes, review
table, plots. Blocks and ports: `docs/blocks.md`. Design failures: `docs/design-notes.md`. Review
findings and their coverage: `docs/review.md`.
