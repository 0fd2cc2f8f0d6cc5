# katydid-lo datasheet

Quadrature LO synthesizer IP for the 2.4 GHz IEEE 802.15.4 (ZigBee) transceiver of a low-power SoC, on
SKY130 (sky130A) at 1.8 V ± 5 %, -40 to 85 °C.

Every figure below names the run that made it and what was simulated: **schematic** (the blocks' SPICE
netlists from their xschem leaves), **extracted** (the drawn divide-by-two, `layout/div2.tcl`, with its wiring
capacitance), **model** (the behavioural loop fitted to the transistor blocks at the corner), or **routed**
(the logic after the OpenROAD flow). Jitter and phase noise are **estimates**. Corners: tt (tt, 1.80 V, 27 °C),
ss_hot (ss, 1.71 V, 85 °C, resistors and capacitors high), ff_cold (ff, 1.89 V, -40 °C, low).

Run: `signoff run signoff/katydid.toml` inside `.ci/run` in a clean clone of commit adf7286 (2026-12-23, empty
HOME), unless a line names another. The limits are the specification's (`signoff/katydid.limits.toml`).

## What it is

A fractional-N charge-pump PLL with a 100 MHz reference:

- **VCO**: complementary cross-coupled LC oscillator, 1.2 nH coil (pi model, Q 10, outside the drawn cells),
  4-bit MIM band bank and a split varactor; no tail source: switched res_high_po arrays above and below the
  core set the amplitude under a 6-bit digital calibration (amplitude detector and clocked comparator, off
  in lock); the detector's reference is the tank's measured mean raised by shares of VDD and of a replica of
  the core and its arrays at the same code (threshold 1.166 / 1.173 / 1.178 Vpp at tt / ss_hot / ff_cold,
  amp bench at 204d241).
- **Divide-by-two**: CML latches on nfet_01v8_lvt, I and Q at 2.403..2.480 GHz (channels 11..26, receive LO
  2 MHz below the channel, transmit at the centre). Drawn in Magic (`layout/div2.tcl`).
- **LO buffers**: AC-coupled self-biased CML-to-CMOS converters and drivers into the mixer load (150 fF and
  21 fF of line on each of the four LO lines); the MMD clock.
- **Feedback**: TSPC multi-modulus divider (moduli 23..26) on I, driven by a second-order MASH (N = 24.03 to
  24.80); tri-state PFD of kit flip-flops; charge pump with a replica amplifier, ICP 70..210 µA by band;
  passive third-order filter of kit parts (R2 18 kΩ, C2 60 pF, C1 3 pF, R3 5 kΩ, C3 1.5 pF, about 1 MHz).
- **Logic** (SystemVerilog, REF and FDIV domains): register block on an 8-bit synchronous bus, start-up
  sequencer, amplitude calibration, band search and pick by races of the divider against REF, lock
  and loss-of-lock detection, the MASH, and the I/Q monitor's sequence.
- **I/Q monitor**: XOR and XNOR of I and Q with the inputs swapped, four readings averaged at once and
  searched by two StrongARM comparators on LO/16, each against its own res_high_po R-2R DAC; LO/64 counts of
  I and Q checked in REF; 16 REF cycles a measurement, off in lock. Reports the signed I/Q error (1/8 degree a
  count) and flags more than 3 degrees.

## Ports of the analog top (`spice/pll_top.spice`) and the logic (`rtl/katydid_ctrl.sv`)

| port | direction | meaning |
|---|---|---|
| REF | in | 100 MHz reference, rail to rail |
| LO_IP, LO_IN, LO_QP, LO_QN | out | rail-to-rail LO lines into the mixer (each loaded by 150 fF) |
| VDD, VSS | supply | 1.71..1.89 V |
| bus_we, bus_addr[4:0], bus_wdata[7:0], bus_rdata[7:0] | logic | 8-bit synchronous register bus on REF (combinational read) |
| rst_n | logic in | power-on reset, asynchronous assert |
| lock, lol, amp_err, band_err | logic out | status (also in STATUS) |

The analog-to-logic wiring (BAND, AMP, TGT, DET_EN, ICP, VT_HOLD, CP_EN, MMD_RSTN, P, UP/DN, FDIV, REF_DLY,
FDIV_DLY, AMP_HI, TUNE_LO/HI, the monitor's EN, SEL, TAPA, TAPB, CLK, CMPA, CMPB, CNT_I, CNT_Q) is internal; the blocks and
their ports are in `doc/blocks.md`.

## Registers (8-bit bus on REF, `rtl/ctrl_regs.sv`)

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] EN, [1] TX (1 transmit, 0 receive) | 0 |
| 1 | CHANNEL | rw | k, 11..26 | 11 |
| 2 | TGT | rw | [2:0] amplitude target 0.9 + 0.1 TGT Vpp (7: the unreachable test target) | 3 (1.2 Vpp) |
| 3 | AMP_START | rw | [5:0] start code, 1..63 | 44 |
| 4 | RACE_OFS | rw | [6:0] the band search's offset in 1/256 of N, 1..127 | 25 |
| 5 | STATUS | r / w1c | [0] LOCK, [1] LOL, [2] AMP_ERR, [3] BAND_ERR; [4] WERR, [5] LOLS (sticky) | 0 |
| 6 | BAND | r | [3:0] BAND, [6:4] ICP in use | 8, 0 |
| 7 | AMP | r | [5:0] AMP | 0 |
| 8..15 | ICP_TAB | rw | [2:0] ICP code of band 2i, [6:4] of band 2i+1 | 4 4 4 3 3 3 3 3 3 3 2 2 2 2 2 2 (bands 0..15) |
| 16 | IQ | w / r | write [0] IQ_START (one measurement, about 0.4 µs); read [1] DONE, [2] VALID, [3] FLAG, [4] measuring | 0 |
| 17 | IQ_READ | r | I/Q reading, two's complement, 1/8 degree a count, positive when Q is late | 0 |

A write out of range is refused and sets WERR (details: `doc/notes/logic.md`). EN 1 is a cold start; a
CHANNEL write, or a TX change, while enabled searches again.

## Use

Write CHANNEL and TX, then CTRL.EN = 1. The sequencer starts the bias, calibrates the amplitude in the middle
band, searches the band by racing the divider against REF, calibrates again, picks the band whose lock VTUNE
lies nearest the window centre by seven more races at the calibrated code, closes
the loop and raises LOCK after 128 clean cycles; the amplitude detector is then off. LOL after 4 misses in 16;
a loop at a rail steps the band and closes again once.

## Figures

### Frequency plan and oscillator (vco bench, schematic VCO loaded by the extracted divider)

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| lowest band at TUNE_LO (GHz) | 4.4887 | 4.2849 | 4.7283 | <= 4.78 |
| highest band at TUNE_HI (GHz) | 5.1748 | 4.9877 | 5.3918 | >= 4.98 |
| least overlap of neighbouring bands | 0.553 | 0.414 | 0.578 | >= 0.3334 |
| calibrated swing, every band, both window ends (Vpp) | 1.106..1.285 | 1.086..1.300 | 1.132..1.308 | 1.0..1.4 |
| VCO phase noise at 1 MHz from 4.9 GHz (dBc/Hz, estimate; pn bench) | -114.4 | -114.5 | -116.4 | <= -108 (stretch) |
| divide-by-two ratio at 1.0 Vpp, 4.78 and 4.98 GHz (div2 bench, extracted) | 2.0000 | 2.0000 | 2.0000 | 1.999..2.001 |

Tuning window: 2/9..7/9 of VDD (0.40..1.40 V at 1.8 V). Tuning curves: `doc/plots/vco_tuning.png`
(schematic, div2 extracted; the clean-clone CI run of adf7286, `doc/plots/plot_tuning.py`).

### Loop (loop bench: blocks on transistors, div2 extracted, the monitor off on the LO lines, ten REF cycles started in lock)

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| channel 26 transmit, worst \|REF - DIV\| over ten cycles (ns) | 0.576 | 0.565 | 0.582 | <= 1.0 |
| model against transistors after a 1 ns REF step (%; the model started from the transistors' state at the step) | 1.92 | 2.33 | 3.98 | <= 20 |
| locked power, analog blocks and LO buffers into the mixer load (mW) | 16.96 | 14.60 | 19.26 | <= 22 at tt |
| reference spur at I (dBc; spur bench: PFD, pump, bias, filter on transistors, behavioural VCO of the measured gain) | -119.3 | -119.3 | -115.1 | <= -40 |

At tt channel 26 transmit now locks in band 11 at 1.105 V, a 23 mV tie with band 12 at 0.718 V (the band pick;
the model bench's cold start takes band 12).

Channel 11 receive (N = 24.03) at tt, the loop bench with `KATYDID_CHANNEL=ch11_rx` (as `make ch11`) on the tree of
6e51f31: locked, 0.288 ns, 16.60 mW, step 3.05 % (schematic blocks, div2 extracted). Lock transient and step: `doc/plots/loop_tt_lock.png`,
`doc/plots/loop_tt_step.png` (schematic blocks, div2 extracted, and model; `signoff sim ... loop --corner tt`
at 5c80fd1; `doc/plots/plot_loop.py`).

### Cold start and noise (model bench: blocks measured on transistors at the corner, fitted model, the logic in d_cosim)

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| enable to a true lock, every channel 11..26, receive and transmit (us) | 42.87 | 26.23..42.87 | 42.87 | <= 100 |
| unreachable amplitude target raises AMP_ERR (amperr bench: band 8 on transistors, fitted, the model's TGT 7 cold start) | 1 | 1 | 1 | = 1 |
| TGT 7 reference less the largest envelope (mV; tgt7 bench: band 15, code 63, VTUNE at the window top, schematic) | 323.5 | 370.4 | 264.4 | >= 100 |
| integrated jitter on I, 10 kHz..10 MHz, over the 32 locks (ps rms, estimate) | 1.40..1.59 | 1.42..1.58 | 1.33..1.53 | <= 3.0 |

The jitter budget's sources at each corner's highest Icp x gain lock (reference assumed -140 dBc/Hz flat; the
pump from `.noise`; the corner's measured filter; MASH-2; the VCO's noise simulated by the model bench at three of
its lock points): `doc/notes/noise.md`; phase
noise by source: `doc/plots/pn_by_source.png` (model, tt, estimate; `model/noise_budget.py --plot`).

### Quadrature (iq bench: extracted divider, LO buffers, mixer load)

| figure | value | limit |
|---|---|---|
| I/Q error without mismatch (deg) | 0.080 (tt), 0.121 (ss_hot), 0.059 (ff_cold) | <= 2.0 |
| I/Q error, worst of 30 fixed-seed mismatch samples at tt (deg) | **5.09** (12 of 30 above 2.0): **not met** | <= 2.0 |

The miss is the LO buffers' single-ended converters turning the divider's mismatched CML edge shapes into
delay (1.3..1.9 times the divider's own error); three recorded attempts in `doc/attempts/iq_error_mismatch.md`
(best measured 2.14 deg, not kept).

### I/Q monitor

Four XOR paths (XOR and XNOR of I and Q, the inputs swapped), each with its own two-section averager
precharged to VDD/2, two StrongARM comparators on LO/16 each searching one XOR/XNOR pair against its own
res_high_po R-2R DAC; LO/64 counts of I and Q checked in REF. A measurement takes 16 REF cycles (EN to VALID,
logic bench at 2.403 and 2.480 GHz, d87cc36). Schematic, selftest bench (`benches/selftest.tcl`, synthetic
lines at 2.403 GHz through lo_buf's drivers, the logic in d_cosim), `signoff sim ... selftest` on 140d914:

| case | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| Q 5 degrees late (deg) | +5.00 | **+7.50**: not met | +4.50 | 3.5..6.5 |
| Q 5 degrees early (deg) | -5.00 | **-7.75**: not met | -4.50 | -6.5..-3.5 |
| flags of the two 5 degree cases | 2 | 2 | 2 | 2 |
| flags of the two 1 degree cases (readings) | 0 (+0.25, -0.25) | 0 (+0.25, -0.25) | 0 (+0.75, -0.75) | 0 |
| garbled inputs read invalid (Q stuck, Q at f/3) | 2 | 2 | 2 | 2 |
| I missing, LO at 1.8 GHz read invalid | 1, 1 | 1, 1 | 1, 1 | (no row) |

The monitor bench (`benches/iq.tcl monitor`: extracted div2, lo_buf, the mixer load and the monitor, one
measurement a sample) is not in the sign-off run for its cost (6.2 core-minutes a sample); two samples at tt
(140d914) read within 1.16 and 0.51 degrees of the bench's own I/Q error (limit 1.5). The rows
monitor_accuracy, and the selftest rows that fail, are on `signoff/pending`.

### Logic (rtl and flow benches)

| figure | value | limit |
|---|---|---|
| failed checks in the SystemVerilog benches | 0 | 0 |
| worst setup slack, routed, slow and fast sky130hd libraries, 5 % derate, FDIV at 8.5 ns, the monitor's LO/16 at 6.4 ns (ns) | 0.183 | >= 0 |
| worst hold slack (ns) | 0.095 | >= 0 |
| DRC markers in the routed GDS | 0 | 0 |
| logic power, typical library, default activity, every clock running (mW, routed) | 7.75 | <= 22 (stretch) |
| total: locked analog power at tt + logic power (mW) | **24.71**: **not met** | <= 22 |

### Layout

The divide-by-two is the drawn block (`layout/div2.tcl`, Magic; DRC clean, LVS match in
`signoff run signoff/div2.toml`); plot `doc/plots/div2_layout.png` (`doc/plots/plot_layout.py`).

## Open items

Everything not met or not built is on `signoff/pending`, which `make test` prints: the I/Q error under
mismatch, the monitor's accuracy (its bench not in the run), the self-test's 5 degree readings at ss_hot, the
fast monitor's own plan figures, the total power goal, three crossing-corner findings at ss_cold, and the
run's cost (435.9 core-minutes in the clean-clone CI run of adf7286, against 200).

