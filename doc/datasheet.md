# katydid-lo datasheet

Quadrature LO synthesizer IP for the 2.4 GHz IEEE 802.15.4 (ZigBee) transceiver of a low-power SoC, on
SKY130 (sky130A) at 1.8 V ± 5 %, -40 to 85 °C.

Each figure names its run and its kind: **schematic** (netlists of the xschem leaves), **extracted** (the
drawn divide-by-two with its wiring capacitance), **model** (the behavioural loop fitted to the transistor
blocks at the corner) or **routed** (the logic after OpenROAD). Jitter and phase
noise are **estimates**. Corners: tt (1.80 V, 27 °C); ss_hot (ss, 1.71 V, 85 °C, R and C high); ff_cold (ff,
1.89 V, -40 °C, R and C low). Run, unless a line names another: `signoff run signoff/katydid.toml` in `.ci/run`
in a clean clone of 670b6b6 (2026-12-24). Limits: `signoff/katydid.limits.toml`.

## What it is

A fractional-N charge-pump PLL on a 100 MHz reference: an LC VCO with no tail source (res_high_po arrays set
the amplitude under a 6-bit calibration; detector threshold 1.166 / 1.173 / 1.178 Vpp at tt / ss_hot /
ff_cold, amp bench, 204d241, schematic); a drawn CML divide-by-two (I and Q at 2.403..2.480 GHz, channels
11..26, receive 2 MHz below the channel); LO buffers into 150 fF plus 21 fF a line; a TSPC divider (23..26)
with a MASH-2; a tri-state PFD; a charge pump of 70..210 µA by band; a passive third-order filter (R2 18 kΩ,
C2 60 pF, C1 3 pF, R3 5 kΩ, C3 1.5 pF, about 1 MHz); SystemVerilog logic; and an I/Q monitor (two comparators
on LO/16, 16 REF cycles a measurement, off in lock) reporting the signed I/Q error in 1/8 degree and flagging
more than 3 degrees.

## Ports (`spice/pll_top.spice`, `rtl/katydid_ctrl.sv`)

| port | direction | meaning |
|---|---|---|
| REF | in | 100 MHz reference, rail to rail |
| LO_IP, LO_IN, LO_QP, LO_QN | out | rail-to-rail LO lines into the mixer (150 fF each) |
| VDD, VSS | supply | 1.71..1.89 V |
| bus_we, bus_addr[4:0], bus_wdata[7:0], bus_rdata[7:0] | logic | 8-bit synchronous bus on REF, combinational read |
| rst_n | logic in | power-on reset, asynchronous assert |
| lock, lol, amp_err, band_err | logic out | status (also in STATUS) |

Inside the IP the logic meets the analog top port for port (`doc/blocks.md`): band, amplitude, target,
detector enable and clock, AMP_HI, the enables, the divider word and the monitor.

## Registers (`rtl/ctrl_regs.sv`)

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] EN, [1] TX (1 transmit) | 0 |
| 1 | CHANNEL | rw | 11..26 | 11 |
| 2 | TGT | rw | [2:0] target 0.9 + 0.1 TGT Vpp (7: unreachable test target) | 3 |
| 3 | AMP_START | rw | [5:0] start code, 1..63 | 44 |
| 4 | RACE_OFS | rw | [6:0] the search's offset in 1/256 of N, 1..127 | 25 |
| 5 | STATUS | r / w1c | [0] LOCK, [1] LOL, [2] AMP_ERR, [3] BAND_ERR, [4] WERR, [5] LOLS (sticky) | 0 |
| 6 | BAND | r | [3:0] BAND, [6:4] ICP in use | 8, 0 |
| 7 | AMP | r | [5:0] AMP | 0 |
| 8..15 | ICP_TAB | rw | [2:0] ICP of band 2i, [6:4] of band 2i+1 | 4 4 4 4 4 4 3 3 3 3 3 3 2 2 2 2 (bands 0..15) |
| 16 | IQ | w / r | write [0] IQ_START; read [1] DONE, [2] VALID, [3] FLAG, [4] measuring | 0 |
| 17 | IQ_READ | r | I/Q reading, two's complement, 1/8 degree a count, positive when Q is late | 0 |

A write out of range is refused and sets WERR (`doc/notes/logic.md`). EN 1 is a cold start; a CHANNEL or TX
write while enabled searches again.

## Use

Write CHANNEL and TX, then CTRL.EN = 1: the sequencer calibrates the amplitude, searches the band by racing
the divider against REF, calibrates again, picks the band whose lock VTUNE is nearest the window centre,
closes the loop and raises LOCK after 128 clean cycles. LOL after 4 misses in 16; a loop at a rail steps the
band and closes again once.

## Figures

### Oscillator (vco bench: schematic VCO loaded by the extracted divider)

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| lowest band at TUNE_LO (GHz; CI of c8e02e4) | 4.4946 | 4.2966 | 4.7277 | <= 4.78 |
| highest band at TUNE_HI (GHz; CI of c8e02e4) | 5.1771 | 5.0045 | 5.3802 | >= 4.98 |
| least overlap of neighbouring bands (CI of c8e02e4) | 0.554 | 0.423 | 0.558 | >= 0.3334 |
| calibrated swing, every band, both window ends (Vpp; vco bench at 2a2403e, CI of c8e02e4) | 1.141..1.302 | 1.080..1.266 | 1.209..1.356 | 1.0..1.4; 1.114..1.342 at ss, 1.71 V, -40 C (2a2403e), 1.047..1.189 at ff, 1.71 V, 85 C (crossing run of f66af68) |
| phase noise at 1 MHz from 4.9 GHz (dBc/Hz, estimate; pn bench) | -114.6 | -114.1 | -116.6 | <= -108 (stretch) |
| divide-by-two ratio at 1.0 Vpp, 4.78 and 4.98 GHz (div2 bench, extracted) | 2.0000 | 2.0000 | 2.0000 | 1.999..2.001 |

Window 2/9..7/9 of VDD (0.40..1.40 V at 1.8 V). Tuning curves: `doc/plots/vco_tuning.png` (schematic, div2
extracted; 670b6b6 CI run, `benches/plot_tuning.py`).

### Loop (loop bench: blocks on transistors, div2 extracted, the monitor off, ten REF cycles from lock)

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| channel 26 transmit, worst \|REF - DIV\| over ten cycles (ns) | 0.574 | 0.562 | 0.580 | <= 1.0 |
| model against transistors after a 1 ns REF step (%) | 1.58 | 3.21 | 4.38 | <= 20 |
| locked power, analog blocks and LO buffers into the mixer load (mW) | 18.39 | 15.05 | **22.16** (stretch, missed) | <= 22 at tt |
| of it: VCO / div2 / lo_buf / mmd / pump, pfd, bias, monitor (mW) | 2.69 / 3.79 / 10.83 / 0.55 / 0.53 | 2.61 / 2.88 / 8.58 / 0.50 / 0.48 | 2.79 / 5.00 / 13.27 / 0.60 / 0.51 | |
| reference spur at I (dBc; spur bench: PFD, pump, bias, filter on transistors, behavioural VCO) | -115.6 | -113.8 | -114.7 | <= -40 |

At tt channel 26 transmit locks in band 11 at 1.024 V (KVCO 101.7 MHz/V, ICP code 3). Channel 11 receive: README. Lock transient and step:
`doc/plots/loop_tt_lock.png`, `doc/plots/loop_tt_step.png` (schematic with div2 extracted, and model; 670b6b6
CI run of 670b6b6; `benches/plot_loop.py`).

### Cold start and noise (model bench: blocks measured on transistors, fitted model, the logic in d_cosim)

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| enable to a true lock, all 32 LOs (us) | 42.87 | 26.23..42.87 | 42.87 | <= 100 |
| unreachable target raises AMP_ERR (amperr bench: band 8 on transistors, fitted; model) | 1 | 1 | 1 | = 1 |
| TGT 7 reference less the largest envelope (mV; tgt7 bench, schematic) | 319.4 | 365.6 | 261.0 | >= 100 |
| integrated jitter on I, 10 kHz..10 MHz, 32 locks (ps rms, estimate) | 1.53..1.59 | 1.44..1.57 | 1.31..1.54 | <= 3.0 |

Jitter budget: `doc/notes/noise.md`; by source:
`doc/plots/pn_by_source.png` (model, tt, estimate; 670b6b6 CI run, `model/noise_budget.py --plot`). Cold
start: `doc/plots/model_coldstart_cs26tx.png` (model, ss_hot; adf7286 CI run).

### Quadrature (iq bench: extracted divider, LO buffers, mixer load)

| figure | value | limit |
|---|---|---|
| I/Q error without mismatch (deg) | 0.176 (tt), 0.295 (ss_hot), 0.123 (ff_cold) | <= 2.0 |
| I/Q error, worst of 30 mismatch samples at tt (deg) | 1.731 (sample 3), 0 of 30 above 2.0 | <= 2.0 |
| divider's own spread, sigma (deg) | 0.339 (0206f3b) | |

Divide-by-two: latch pairs W 4 x 3 L 0.3, 14 x 14 um input coupling; 3.79 mW at tt (div2 bench, 0206f3b,
extracted). LO buffers: a limiting CML pre-amplifier on each pair, then converters and drivers; 10.66 mW at
tt, LO duty 51.9 / 55.6 / 48.8 % at tt / ss_hot / ff_cold (lobuf bench, ea70486, extracted div2). Attempts:
`doc/attempts/iq_error_mismatch.md`.

### I/Q monitor (selftest bench, schematic; CI of 670b6b6, the same figures as 7a46466's runs)

Synthetic lines at 2.403 GHz through lo_buf's drivers, the logic in d_cosim; `signoff sim ... selftest`.
EN to VALID is 16 REF cycles (logic bench, 2.403 and 2.480 GHz, d87cc36).

| case | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| Q 5 degrees late (deg) | +4.50 | +6.00 | +4.50 | 3.5..6.5 |
| Q 5 degrees early (deg) | -4.50 | -6.00 | -4.50 | -6.5..-3.5 |
| flags of the two 5 degree cases | 2 | 2 | 2 | 2 |
| flags of the two 1 degree cases (readings) | 0 (+1.00, -1.00) | 0 (+1.75, -1.75) | 0 (+0.75, -0.75) | 0 |
| garbled inputs read invalid (Q stuck, Q at f/3) | 2 | 2 | 2 | 2 |
| I missing, LO at 1.8 GHz read invalid | 1, 1 | 1, 1 | 1, 1 | (no row) |

The reading's gain, 0.90 / 1.20 / 0.90 degrees a degree, is outside the plan's 1 +- 0.10 (`signoff/pending`,
monitor-fast-plan). monitor_accuracy: out of the run for its cost (`signoff/pending`).

### Logic (rtl and flow benches, routed)

| figure | value | limit |
|---|---|---|
| failed checks in the SystemVerilog benches | 0 | 0 |
| worst setup slack, routed, slow and fast sky130hd libraries, 5 % derate (ns) | 0.119 | >= 0 |
| worst hold slack, routed (ns) | 0.0813 | >= 0 |
| DRC markers in the routed GDS | 0 | 0 |
| logic power in lock, routed, typical library, the lock bench's VCD (mW) | 1.71 | <= 22 (stretch) |
| total: locked analog power at tt (18.39 mW) + logic power in lock (mW) | 20.10 | <= 22 |

Four clock gates (the kit's dlclkp) stop the sequencer, the stored registers, the monitor's REF registers and
the race counter in lock; a channel write or EN low wakes them at the next REF edge (`doc/notes/logic.md`).

### Layout

The divide-by-two is drawn (`layout/div2.tcl`; DRC clean, LVS match in `signoff run signoff/div2.toml`):
`doc/plots/div2_layout.png` (the drawn layout at 7a46466, `layout/plot_layout.py`).

## Open items

On `signoff/pending`: the monitor's accuracy (its bench is out of the run) and its plan figures (gain,
settling, cost), locked power at ff_cold over 22 mW (stretch), LO duty up to 56.6 % at hot low-supply
corners, the bias current at ss_cold, and the run's cost.
