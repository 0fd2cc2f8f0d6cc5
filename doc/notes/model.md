# Behavioural loop model (model/)

Two decks. The cold start of every LO with the logic (`model/coldstart.sp`, the model bench) and the settle
deck of channel 26 transmit (`model/pll_model.sp`, the loop bench). Files: `model/vco_lc.va`,
`model/loop_cosim.sv`, `model/mmd_div.sv`, `model/coldstart.sp`, `tcl/modelbench.tcl`, `tcl/modeldecks.tcl`, `tcl/vconoise.tcl`,
`benches/model/tank.sp`, `benches/model/pump.sp` (cold start); `model/vco.va`, `model/mmd_model.sv`,
`model/pll_model.sp`, `model/loop_linear.py`, `model/plot_model.py` (settle deck); `mk/model.mk`.

## The model bench: blocks on transistors, the fit, the cold start

`signoff sim signoff/katydid.toml model --corner CORNER --out build/out-model-CORNER` (or
`make model-bench CORNER=...`) runs `tclsh benches/loop.tcl model`, which is `modelbench::main`.

### 1. Transistor runs (at the corner signoff gives; `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`)

All runs are ngspice decks written into the bench's folder, one folder and one thread a run, at most two
at once (`modeldecks::run_all`).

- **Tank** (`benches/model/tank.sp`): coil + lc_vco + amp_reader + div2 + lo_buf + 4 x 150 fF, the load the
  tank sees in `pll_top` (the MMD hangs on CK_MMD). One 10 ns transient a point from that point's own
  operating point and a 2 mA kick; f over 16 cycles from 5.2 ns, Vpp over 8..10 ns, AMP_HI after the
  comparator decisions at 7.7 and 9.7 ns (DET_CLK 2 ns period). On the first-cut VCO at tt, band 8, AMP 40,
  VTUNE 0.9 V, this deck gave 4.9283 GHz and the loop bench's whole chain deck (`benches/loop/chain.sp`)
  4.9284 GHz, in a third of the time.
  - the logic's amplitude search (MSB first, keep a bit while AMP_HI = 0) on the transistor detector at
    band 8, TGT 3, VTUNE parked at VDD/2: six runs in turn;
  - swing and f against AMP at bands 0, 8 and 15, DET_EN 1: AMP 16, 24, 32, 40, 48 at TGT 3 and 63 at
    TGT 7 (band 8: 16, 40, 48 and 63 beside the search's own codes); where code 63 reads AMP_HI = 1 at
    TGT 7, the search is run at TGT 7 too;
  - every band at the code the search would pick there (from the swing fit and the TGT 3 threshold),
    DET_EN 0, VTUNE at 2/9, 1/2 and 7/9 VDD (band 8 also at the quarter points).
- **Pump** (`benches/model/pump.sp`): cpump + bias_gen, operating points with CPOUT held at VDD/2: UP, then
  DN, at each ICP code; VT_HOLD with CPOUT 0.1 V either side (the park's source and resistance); a DC
  sweep of CPOUT for the TUNE_LO and TUNE_HI thresholds; loop_filter's five values by AC analysis at VDD/2
  (R3 at 1 kHz, R2 and C1 at 300 MHz, C1 + C2 at 10 Hz, R3 C3 at 1 MHz), as the loop bench's blocks deck
  reads them.
- **PFD** (`benches/model/pfd.sp`): the pfd cell, its ports read from the netlist's `.subckt` line, REF and
  FDIV rising together every 10 ns (50 ps edges), 20 fF on each output: UP's pulse width (the reset path)
  and REF_DLY's (and FDIV_DLY's) delay at VDD/2.
- **Dividers**: `loopdecks::dividers` (div2 + lo_buf + mmd from an ideal 4.96 GHz sine): the delay from
  CK_MMD to FDIV and the first FDIV edge after release, in a child tclsh beside the tank runs.

### 2. The model and its fit

VCO (`model/vco_lc.va`, continuous time; V(fi) is f_I in GHz, which the divider's d_osc integrates):

    x     = VTUNE - VDD/2,   b = BAND,   a = AMP
    Vpp   = vm(b) (1 - exp(-(a - a0(b)) / ac(b))) (1 + sv x)      (0 for a <= a0(b))
    C     = C_b + cv1 x + cv2 x^2 + cv3 x^3 + ka1 d + ka2 d^2 + ka3 d^3 + cdet DET_EN,   d = Vpp - 1.2 V
    f_vco = 1 / (2 pi sqrt(L C)),   L = 1.2 nH (the coil)

- vm, a0, ac: fitted at bands 0, 8, 15 (a grid on a0 and ac, vm by least squares), each a quadratic in b
  through the three; sv from the tuning runs (the mean over bands of dVpp/dVTUNE / Vpp at the centre).
- C_b (16), cv1..cv3, ka1..ka3, cdet: one linear least-squares fit of C = 1/((2 pi f)^2 L) over every
  oscillating point (Vpp above 0.1 V) with its measured Vpp. The bench then reports the model (with its
  own swing) against every point.
- Detector: AMP_HI, latched on DET_CLK while DET_EN, is 1 when the model's Vpp is above vth(TGT). vth3
  is the middle of the two swings that bracket the search's answer; vth7 likewise from the TGT 7 search,
  or, where code 63 reads AMP_HI = 0 in every band measured, 0.1 V above the largest of those swings.
  Other TGT codes: vth3 + 0.1 V a step (design value; the logic uses 3 and 7).
- Pump: Icp = icp0 + icp1 code (least squares over the 8 codes), UP (1 + mm/2), DN (1 - mm/2), each fading
  out over the last 50 mV to the rails; on with CP_EN and not VT_HOLD. The park: vpark behind rpark.
  Window comparator on CPOUT at the measured thresholds, off with CP_EN = 0.
- Divider (`model/mmd_div.sv` and a d_osc at the divided rate): the d_osc runs at f_I / D, so its phase is
  the I phase over D; one cycle of it is one divider cycle (FDIV rises on its rising edge). D = 16 + P from
  the logic, loaded on each FDIV edge. Held (MMD_RSTN low): FDIV low, D = 2 (N0 - 2) (an edge every 12 I cycles at N0 14,
  whose spacing gives the I period). At the release the divider takes the d_osc's next edge, counts the
  whole I cycles n since the release, and sets D for one half or whole cycle so the next rising edge comes
  N0 - 1 - n I cycles on: the first FDIV edge on the N0-th I edge after release, the I phase at the release
  the model VCO's own. N0 = round((first-edge time - CK_MMD-to-FDIV delay) x f_I at 4.96 GHz); a d_buffer
  after d_cosim gives the CK_MMD-to-FDIV delay.
- PFD: two d_dff (10 ps) reset through an AND whose delay makes up the measured reset pulse; REF_DLY and
  FDIV_DLY behind REF and FDIV by the measured delays (FDIV_DLY taken equal to REF_DLY while the cell has
  no FDIV_DLY port).
- Filter: C1, R2, C2, R3, C3 as the pump deck measured them at the corner (drawn 3 pF, 18 kohm, 60 pF,
  5 kohm, 1.5 pF).

### 3. The cold start

`model/loop_cosim.sv` is one Icarus image (ngspice runs a single `ivlng` instance a deck) holding the logic
through `tb/ctrl_cosim.sv` (CHAN, TX, TGT written after reset, then EN) and the divider. No net of the deck
switches at the I rate: the divider's d_osc (above) makes edges at the FDIV rate, and every 12 I cycles while
the divider is held; d_osc places each edge from its phase within the time step, and d_cosim (1 ps) and a
1 ps bridge put each new D within 2 ps of the edge that loads it. The deck starts
with the filter's capacitors at 0 V. A run stops 2 us after LOCK rises or at 110 us. The lock time is from BIAS_EN rising (EN) to LOCK rising, counted only to a true
lock: |REF - DIV| under 1 ns over the ten REF cycles before LOCK and the ten before the run's end, the mean
VTUNE over each inside 2/9..7/9 VDD, and LOCK still high at the end. A false lock or no lock prints a line
saying so and counts as the scheduled end, 110 us (above the 100 us limit). `amp_error_flag` is the amperr bench's
since 518be4d (`tcl/amperrbench.tcl`: band 8 on transistors, fitted, and the model's TGT 7 cold start
to the first calibration's end, about 1.2 core-minutes a corner; `doc/notes/cost.md`). The loop's phase margin, crossover and peaking are
printed at the highest and lowest Icp x gain over the 32 locks (gain from the model at each lock point,
Icp from the logic's table code at lock; `model/filter_design.py`).

Each LO that raised LOCK gets a band-choice line: the lock VTUNE (fitted tank, DET_EN 0, bisection on
0..VDD) of the chosen band and of its two neighbours, all at the LO's calibrated code (AMP at LOCK), the
band of all 16 whose lock VTUNE lies nearest VDD/2, and whether the choice is that band, within 30 mV of
its distance from the centre (a near tie), or neither; a last line counts the three kinds for the corner.

### 4. The noise budget

At every true lock, `model/noise_budget.py` (reference, pump, filter resistors, MASH-2 and VCO through the
linear loop at that lock's Icp, gain and N) prints jitter_ps, an estimate, for the row jitter: see
`doc/notes/noise.md`. Its inputs from this bench: the pump's `.noise` at each ICP code (pump deck), the PFD's
reset pulse, each lock's Icp, gain and N, the filter as measured, and the VCO's phase noise at each lock
(`tcl/vconoise.tcl`: the ISF and `.noise` at the lowest and highest VCO frequency locked, a line in f0
between them, checked at a third lock; `doc/notes/noise.md`). The bench prints each lock's VCO noise at
1 MHz in the line before its jitter_ps.

### Results

#### The divided-rate divider, the measured filter and the bench's own VCO noise (6a7e8cb)

`signoff sim signoff/katydid.toml model --corner C` on the tree of 6a7e8cb (ff_cold on 44a4882, the same code;
schematic netlists), one run at
a time on a machine other runs held at a load of 10..14 (the same bench took 7.5 min and 11.2 core-minutes at
tt on 3026f08 the same day); core-minutes are user + system of `/usr/bin/time`:

| corner | true locks, lock_time_us | amp_error_flag | jitter_ps (32 locks) | VCO at 1 MHz (32 locks; check run against the line) | filter measured R2, C2, C1, R3, C3 | wall, core-minutes |
|---|---|---|---|---|---|---|
| tt | 32 of 32, all 29.31 | 1 | 1.222..1.418 | -114.80..-114.60 dBc/Hz; -114.61 run, line -0.09 dB | 18.00 k, 59.48 p, 3.014 p, 5.001 k, 1.507 p | 10.6 min, 17.3 |
| ss_hot | 32 of 32, all 29.31 | 1 | 1.025..1.140 | -114.08..-113.98 dBc/Hz; -113.50 run, line -0.53 dB | 20.46 k, 66.75 p, 3.384 p, 5.665 k, 1.692 p | 14.5 min, 21.2 |
| ff_cold | 32 of 32, all 29.31 | 1 | 1.582..1.870 | -117.12..-117.01 dBc/Hz; -116.66 run, line -0.41 dB | 15.45 k, 52.59 p, 2.664 p, 4.313 k, 1.332 p | 18.4 min, 26.7 |

Against the same bench before (3026f08, the half-rate edge clock, drawn filter, the VCO table) at tt: the
32 LOs read the same band, AMP code, ICP code and lock time, VTUNE at LOCK within 1 mV and |REF - DIV|
within 1 ps (the printed digits), the TGT 7 case AMP_ERR 1 at 5.69 us in both; jitter_ps 1.222..1.418
against 1.221..1.418. At ss_hot the cold starts of 3026f08's deck and logic (its half-rate edge clock,
the drawn filter) run on this run's fit read the same 32 bands, codes and lock times, VTUNE at LOCK within
1.1 mV, and the TGT 7 case the same. Where a verify race is within a
fraction of an I cycle of its threshold the band can go either way: with the first FDIV edge put a fixed
14.22 I cycles after the release instead of on the 14th I edge, channel 26 transmit at tt kept band 12
(VTUNE 0.684 V) where the bench before stepped to band 11 (1.085 V): its band-12 centre at the calibrated
code is 0.5 MHz inside the upper verify race's target, 0.13 ns in 256 FDIV cycles. The model keeps the
transistor MMD's rule (the N0-th I edge, the I phase the VCO's own).

Each corner's run: schematic netlists of main at e02e325 (the VCO and amp_reader resized for the corners,
the logic holding CP_EN high while parked), the model bench as of "f over 16 cycles"; the lines are the
bench's own (command.log in the run folder). The logic: rtl/katydid_ctrl.sv at its register reset values
(AMP_START 40, RACE_OFS 25, its ICP table). Two changes landed after these runs: the bank's fixed capacitor
(CF 13.32 um, 4f78710) and the lock detector's start 4 us after a close (001e57b, the answer to the false lock
at ss_hot); the ss_hot run on that tree is below the table.

| corner | true locks | lock_time_us | amp_error_flag | model f against transistors (worst / tuning points) | bench wall time, core-minutes |
|---|---|---|---|---|---|
| tt | 32 of 32 | 25.32..25.69 | 1 | 6.11 / 5.14 MHz | 8 min 32 s, 14.2 |
| ss_hot | 31 of 32 (channel 22 TX: LOCK with 1.048 ns, counted 110); on 3098330 32 of 32 at 29.31 us | 25.32..26.05, one 110 | 1 | 5.29 / 2.64 MHz | 8 min 29 s, 14.5 |
| ff_cold | 32 of 32 | 25.32..25.66 | 1 | 20.19 / 20.19 MHz | 9 min 11 s, 15.8 |

Most LOCKs rose 128 REF cycles after the loop closed (25.32 us after EN), a few up to 0.73 us later.

Plot: `doc/plots/model_coldstart_cs26tx.png` (channel 26 transmit from that ss_hot run's own deck,
`make model-coldstart-plot CORNER=ss_hot LO=cs26tx`): VTUNE, BAND, AMP and LOCK after EN.

ss_hot again on main at 3098330 (CF 13.32 um, the lock detector's 4 us start):
`signoff sim signoff/katydid.toml model --corner ss_hot --out build/out-model-ss_hot`, 8m47.094s wall (12m37.386s user, 2m58.419s system):

- model against every transistor point: f within 5.30 MHz (worst at band 15, VTUNE 0.855 V, AMP 40), swing within 38 mV; at the tuning points (each band at its calibrated code, DET_EN 0) f within 2.42 MHz
- cold start at ss_hot: 32 of 32 LOs locked truly, in 29.31 to 29.31 us
- TGT 7 cold start, channel 26 transmit: AMP_ERR 1 at the run's end (5.69 us)
- loop at the highest Icp x gain (channel 25 transmit (LO 2475 MHz, VCO 4950 MHz)): Icp 90.9 uA, gain 51.7 MHz/V at I, N 24.75: crossover 0.5109 MHz, phase margin 58.99 deg, closed-loop -3 dB 0.8081 MHz, peaking 1.826 dB
- loop at the lowest Icp x gain (channel 14 transmit (LO 2420 MHz, VCO 4840 MHz)): Icp 90.9 uA, gain 43.0 MHz/V at I, N 24.20: crossover 0.4437 MHz, phase margin 58.61 deg, closed-loop -3 dB 0.6925 MHz, peaking 2.011 dB
- amp_error_flag = 1

| LO | VCO MHz | band | VTUNE at LOCK (V) | AMP | ICP | lock time (us) |
|---|---|---|---|---|---|---|
| 11 RX | 4806 | 12 | 0.778 | 27 | 2 | 29.31 |
| 11 TX | 4810 | 12 | 0.820 | 27 | 2 | 29.31 |
| 12 RX | 4816 | 12 | 0.884 | 27 | 2 | 29.31 |
| 12 TX | 4820 | 12 | 0.926 | 27 | 2 | 29.31 |
| 13 RX | 4826 | 12 | 0.993 | 27 | 2 | 29.31 |
| 13 TX | 4830 | 12 | 1.014 | 26 | 2 | 29.31 |
| 14 RX | 4836 | 12 | 1.081 | 26 | 2 | 29.31 |
| 14 TX | 4840 | 12 | 1.125 | 26 | 2 | 29.31 |
| 15 RX | 4846 | 13 | 0.701 | 26 | 2 | 29.31 |
| 15 TX | 4850 | 13 | 0.741 | 26 | 2 | 29.31 |
| 16 RX | 4856 | 13 | 0.803 | 26 | 2 | 29.31 |
| 16 TX | 4860 | 13 | 0.844 | 26 | 2 | 29.31 |
| 17 RX | 4866 | 13 | 0.907 | 26 | 2 | 29.31 |
| 17 TX | 4870 | 13 | 0.948 | 26 | 2 | 29.31 |
| 18 RX | 4876 | 13 | 0.967 | 24 | 2 | 29.31 |
| 18 TX | 4880 | 13 | 1.007 | 24 | 2 | 29.31 |
| 19 RX | 4886 | 13 | 1.072 | 24 | 2 | 29.31 |
| 19 TX | 4890 | 13 | 1.116 | 24 | 2 | 29.31 |
| 20 RX | 4896 | 14 | 0.689 | 24 | 2 | 29.31 |
| 20 TX | 4900 | 14 | 0.727 | 24 | 2 | 29.31 |
| 21 RX | 4906 | 14 | 0.789 | 24 | 2 | 29.31 |
| 21 TX | 4910 | 14 | 0.828 | 24 | 2 | 29.31 |
| 22 RX | 4916 | 14 | 0.866 | 23 | 2 | 29.31 |
| 22 TX | 4920 | 14 | 0.906 | 23 | 2 | 29.31 |
| 23 RX | 4926 | 14 | 0.966 | 23 | 2 | 29.31 |
| 23 TX | 4930 | 14 | 1.007 | 23 | 2 | 29.31 |
| 24 RX | 4936 | 14 | 1.068 | 23 | 2 | 29.31 |
| 24 TX | 4940 | 14 | 1.110 | 23 | 2 | 29.31 |
| 25 RX | 4946 | 15 | 0.702 | 23 | 2 | 29.31 |
| 25 TX | 4950 | 15 | 0.740 | 23 | 2 | 29.31 |
| 26 RX | 4956 | 15 | 0.798 | 23 | 2 | 29.31 |
| 26 TX | 4960 | 15 | 0.837 | 23 | 2 | 29.31 |

#### tt

`signoff sim signoff/katydid.toml model --corner tt --out build/out-model-tt` (schematic netlists;
8 min 32 s of wall time, 14.2 core-minutes, two ngspice runs at once). The fit as printed:

```
detector at TGT 3 (band 8, transistors): AMP_HI 0 at 1.116 Vpp, 1 at 1.181 Vpp; threshold 1.149 Vpp
detector at TGT 7, code 63, band 8 (transistors): 2.327 Vpp, AMP_HI 0
detector at TGT 7, code 63, band 0 (transistors): 2.179 Vpp, AMP_HI 0
detector at TGT 7, code 63, band 15 (transistors): 2.471 Vpp, AMP_HI 0
swing fit, band 0: Vpp is 2.413 (1 - exp(-(AMP - 5.20) / 25.54)) V, worst miss 16.7 mV over 6 codes
swing fit, band 8: Vpp is 2.527 (1 - exp(-(AMP - 2.48) / 24.85)) V, worst miss 20.9 mV over 9 codes
swing fit, band 15: Vpp is 2.655 (1 - exp(-(AMP - 0.00) / 24.75)) V, worst miss 24.1 mV over 6 codes
detector at TGT 7: AMP_HI 0 at code 63 in every band measured (up to 2.471 Vpp); model threshold 2.571 Vpp (above them)
model fit at tt (transistor points: 72, 72 in the tank fit)
  VCO: f is 1/(2 pi sqrt(L C)), L 1.2 nH (the coil)
  C is C_band + cv1 x + cv2 x^2 + cv3 x^3 + ka1 d + ka2 d^2 + ka3 d^3 + cdet DET_EN, with x the VTUNE less 0.9 V and d the swing less 1.2 Vpp
  C_band (fF), bands 0..15: 1028.02 1014.80 1000.11 985.03 970.30 955.22 940.48 925.41 910.59 895.57 880.79 865.73 850.89 835.85 820.98 807.87
  varactor cv1 -37.72 fF/V, cv2 -0.07969 fF/V2, cv3 0.2886 fF/V3
  amplitude ka1 25.62 fF/V, ka2 64.78 fF/V2, ka3 -25.86 fF/V3; detector load cdet 0.3193 fF
  swing: Vpp is vm (1 - exp(-(AMP - a0)/ac)) (1 + sv x); vm 2.413 + 0.01207 b + 0.0002692 b2 V, a0 5.2 + -0.3324 b + -0.0009524 b2, ac 25.54 + -0.1248 b + 0.004807 b2, sv 0.09076 1/V
  model against every transistor point: f within 6.11 MHz (worst at band 15, VTUNE 0.9 V, AMP 63), swing within 31 mV; at the tuning points (each band at its calibrated code, DET_EN 0) f within 5.14 MHz
  detector: AMP_HI is 1 when Vpp > 1.149 V at TGT 3, > 2.571 V at TGT 7 (other TGT: the TGT 3 threshold + 0.1 V a step, a design value); 19 of 19 TGT-3 readings on transistors agree
  pump: Icp (uA) codes 0..7: 70.8 91.0 111.2 131.5 151.7 171.9 192.1 212.3; Icp is 70.80 + 20.220 code uA, within 0.01 %; UP/DN mismatch up to -0.03 %
  park: 0.8904 V behind 7293 ohm with CP_EN 1; with CP_EN 0 (VT_HOLD 1) open (4.326e-12 S); window comparator on CPOUT: TUNE_LO below 0.393 V, TUNE_HI above 1.403 V
  PFD: reset pulse 0.270 ns at zero offset, REF to UP 410.1 ps, REF_DLY 1.537 ns behind REF, FDIV_DLY 1.537 ns behind FDIV
  dividers: I edge to FDIV 148.7 ps (CK_MMD to FDIV), first FDIV edge on the 14th I edge after release (5.863 ns at 4.96 GHz)
  band centres (GHz, VTUNE 0.9 V, each band at its calibrated code 22 22 21 21 20 20 19 19 18 18 17 17 16 16 15 15): 4.5333 4.5614 4.5960 4.6296 4.6660 4.7011 4.7393 4.7760 4.8163 4.8548 4.8971 4.9376 4.9824 5.0249 5.0724 5.1111
  band steps (MHz): 28.1 34.6 33.7 36.3 35.1 38.2 36.8 40.3 38.4 42.4 40.5 44.8 42.5 47.4 38.7; mean 38.5 MHz; race offset (half a mean step) 0.400 % of f, 1.02 FDIV periods in 256, RACE_OFS 25 in the logic's steps of 0.78 MHz at the VCO (its reset value, which the cold start uses: 25)
```

- cold start at tt: 32 of 32 LOs locked truly, in 25.32 to 25.69 us
- TGT 7 cold start, channel 26 transmit: AMP_ERR 1 at the run's end (5.69 us)
- loop at the highest Icp x gain (channel 26 transmit (LO 2480 MHz, VCO 4960 MHz)): Icp 111.2 uA, gain 51.3 MHz/V at I, N 24.80: crossover 0.6056 MHz, phase margin 58.77 deg, closed-loop -3 dB 0.9762 MHz, peaking 1.634 dB
- loop at the lowest Icp x gain (channel 11 receive (LO 2403 MHz, VCO 4806 MHz)): Icp 111.2 uA, gain 46.6 MHz/V at I, N 24.03: crossover 0.5722 MHz, phase margin 58.93 deg, closed-loop -3 dB 0.9165 MHz, peaking 1.694 dB
- amp_error_flag = 1

| LO | VCO MHz | band | VTUNE at LOCK (V) | AMP | ICP | lock time (us) |
|---|---|---|---|---|---|---|
| 11 RX | 4806 | 8 | 0.768 | 18 | 2 | 25.32 |
| 11 TX | 4810 | 8 | 0.819 | 18 | 2 | 25.32 |
| 12 RX | 4816 | 8 | 0.894 | 18 | 2 | 25.32 |
| 12 TX | 4820 | 8 | 0.937 | 18 | 2 | 25.32 |
| 13 RX | 4826 | 8 | 1.013 | 18 | 2 | 25.32 |
| 13 TX | 4830 | 8 | 1.064 | 18 | 2 | 25.32 |
| 14 RX | 4836 | 8 | 1.126 | 18 | 2 | 25.69 |
| 14 TX | 4840 | 9 | 0.717 | 18 | 2 | 25.32 |
| 15 RX | 4846 | 9 | 0.793 | 18 | 2 | 25.32 |
| 15 TX | 4850 | 9 | 0.844 | 18 | 2 | 25.32 |
| 16 RX | 4856 | 9 | 0.909 | 18 | 2 | 25.32 |
| 16 TX | 4860 | 9 | 0.961 | 18 | 2 | 25.32 |
| 17 RX | 4866 | 9 | 1.035 | 18 | 2 | 25.32 |
| 17 TX | 4870 | 9 | 1.076 | 18 | 2 | 25.32 |
| 18 RX | 4876 | 9 | 1.105 | 17 | 2 | 25.32 |
| 18 TX | 4880 | 10 | 0.703 | 17 | 2 | 25.32 |
| 19 RX | 4886 | 10 | 0.776 | 17 | 2 | 25.32 |
| 19 TX | 4890 | 10 | 0.818 | 17 | 2 | 25.32 |
| 20 RX | 4896 | 10 | 0.889 | 17 | 2 | 25.32 |
| 20 TX | 4900 | 10 | 0.936 | 17 | 2 | 25.32 |
| 21 RX | 4906 | 10 | 1.001 | 17 | 2 | 25.32 |
| 21 TX | 4910 | 10 | 1.049 | 17 | 2 | 25.32 |
| 22 RX | 4916 | 10 | 1.119 | 17 | 2 | 25.32 |
| 22 TX | 4920 | 11 | 0.697 | 17 | 2 | 25.32 |
| 23 RX | 4926 | 11 | 0.767 | 17 | 2 | 25.32 |
| 23 TX | 4930 | 11 | 0.817 | 17 | 2 | 25.32 |
| 24 RX | 4936 | 11 | 0.884 | 17 | 2 | 25.32 |
| 24 TX | 4940 | 11 | 0.925 | 17 | 2 | 25.32 |
| 25 RX | 4946 | 11 | 0.996 | 17 | 2 | 25.32 |
| 25 TX | 4950 | 11 | 1.044 | 17 | 2 | 25.32 |
| 26 RX | 4956 | 11 | 1.061 | 16 | 2 | 25.32 |
| 26 TX | 4960 | 11 | 1.107 | 16 | 2 | 25.32 |

#### ss_hot

`signoff sim signoff/katydid.toml model --corner ss_hot --out build/out-model-ss_hot` (schematic netlists;
8 min 29 s of wall time, 14.5 core-minutes, two ngspice runs at once). The fit as printed:

```
detector at TGT 3 (band 8, transistors): AMP_HI 0 at 1.143 Vpp, 1 at 1.176 Vpp; threshold 1.159 Vpp
detector at TGT 7, code 63, band 8 (transistors): 1.774 Vpp, AMP_HI 0
detector at TGT 7, code 63, band 0 (transistors): 1.507 Vpp, AMP_HI 0
detector at TGT 7, code 63, band 15 (transistors): 2.021 Vpp, AMP_HI 0
swing fit, band 0: Vpp is 2.019 (1 - exp(-(AMP - 12.72) / 37.12)) V, worst miss 8.9 mV over 6 codes
swing fit, band 8: Vpp is 2.098 (1 - exp(-(AMP - 9.04) / 29.13)) V, worst miss 4.8 mV over 8 codes
swing fit, band 15: Vpp is 2.204 (1 - exp(-(AMP - 5.40) / 24.07)) V, worst miss 18.3 mV over 6 codes
detector at TGT 7: AMP_HI 0 at code 63 in every band measured (up to 2.021 Vpp); model threshold 2.121 Vpp (above them)
model fit at ss_hot (transistor points: 72, 72 in the tank fit)
  VCO: f is 1/(2 pi sqrt(L C)), L 1.2 nH (the coil)
  C is C_band + cv1 x + cv2 x^2 + cv3 x^3 + ka1 d + ka2 d^2 + ka3 d^3 + cdet DET_EN, with x the VTUNE less 0.855 V and d the swing less 1.2 Vpp
  C_band (fF), bands 0..15: 1132.07 1114.58 1096.69 1078.89 1061.03 1043.20 1025.27 1007.40 989.29 971.51 953.60 935.63 917.65 899.63 881.63 864.30
  varactor cv1 -38.15 fF/V, cv2 2.993 fF/V2, cv3 8.953 fF/V3
  amplitude ka1 21.91 fF/V, ka2 32.14 fF/V2, ka3 15.98 fF/V3; detector load cdet 1.213 fF
  swing: Vpp is vm (1 - exp(-(AMP - a0)/ac)) (1 + sv x); vm 2.019 + 0.007109 b + 0.0003463 b2 V, a0 12.72 + -0.428 b + -0.004 b2, ac 37.12 + -1.146 b + 0.01843 b2, sv 0.1192 1/V
  model against every transistor point: f within 5.29 MHz (worst at band 15, VTUNE 0.855 V, AMP 40), swing within 39 mV; at the tuning points (each band at its calibrated code, DET_EN 0) f within 2.64 MHz
  detector: AMP_HI is 1 when Vpp > 1.159 V at TGT 3, > 2.121 V at TGT 7 (other TGT: the TGT 3 threshold + 0.1 V a step, a design value); 19 of 19 TGT-3 readings on transistors agree
  pump: Icp (uA) codes 0..7: 57.9 74.4 90.9 107.4 124.0 140.5 157.0 173.5; Icp is 57.86 + 16.522 code uA, within 0.01 %; UP/DN mismatch up to -0.01 %
  park: 0.8482 V behind 8755 ohm with CP_EN 1; with CP_EN 0 (VT_HOLD 1) open (1.836e-11 S); window comparator on CPOUT: TUNE_LO below 0.373 V, TUNE_HI above 1.325 V
  PFD: reset pulse 0.363 ns at zero offset, REF to UP 563.7 ps, REF_DLY 2.014 ns behind REF, FDIV_DLY 2.014 ns behind FDIV
  dividers: I edge to FDIV 200.8 ps (CK_MMD to FDIV), first FDIV edge on the 14th I edge after release (5.993 ns at 4.96 GHz)
  band centres (GHz, VTUNE 0.855 V, each band at its calibrated code 45 43 42 40 39 37 36 34 33 32 30 29 28 26 25 24): 4.3192 4.3533 4.3882 4.4247 4.4612 4.4998 4.5384 4.5792 4.6204 4.6618 4.7065 4.7508 4.7965 4.8458 4.8945 4.9428
  band steps (MHz): 34.1 34.8 36.5 36.5 38.6 38.6 40.8 41.2 41.4 44.6 44.4 45.7 49.3 48.7 48.3; mean 41.6 MHz; race offset (half a mean step) 0.450 % of f, 1.15 FDIV periods in 256, RACE_OFS 27 in the logic's steps of 0.78 MHz at the VCO (its reset value, which the cold start uses: 25)
```

- cold start at ss_hot: 31 of 32 LOs locked truly, in 25.32 to 26.05 us
- TGT 7 cold start, channel 26 transmit: AMP_ERR 1 at the run's end (5.69 us)
- loop at the highest Icp x gain (channel 24 receive (LO 2468 MHz, VCO 4936 MHz)): Icp 90.9 uA, gain 50.6 MHz/V at I, N 24.68: crossover 0.5029 MHz, phase margin 58.97 deg, closed-loop -3 dB 0.7942 MHz, peaking 1.845 dB
- loop at the lowest Icp x gain (channel 13 receive (LO 2413 MHz, VCO 4826 MHz)): Icp 90.9 uA, gain 41.4 MHz/V at I, N 24.13: crossover 0.43 MHz, phase margin 58.46 deg, closed-loop -3 dB 0.6695 MHz, peaking 2.055 dB
- amp_error_flag = 1

| LO | VCO MHz | band | VTUNE at LOCK (V) | AMP | ICP | lock time (us) |
|---|---|---|---|---|---|---|
| 11 RX | 4806 | 12 | 0.974 | 28 | 2 | 25.32 |
| 11 TX | 4810 | 12 | 0.975 | 26 | 2 | 25.32 |
| 12 RX | 4816 | 12 | 1.055 | 26 | 2 | 25.32 |
| 12 TX | 4820 | 12 | 1.106 | 26 | 2 | 25.32 |
| 13 RX | 4826 | 12 | 1.169 | 26 | 2 | 26.05 |
| 13 TX | 4830 | 13 | 0.659 | 26 | 2 | 25.32 |
| 14 RX | 4836 | 13 | 0.734 | 26 | 2 | 25.32 |
| 14 TX | 4840 | 13 | 0.778 | 26 | 2 | 25.32 |
| 15 RX | 4846 | 13 | 0.855 | 26 | 2 | 25.32 |
| 15 TX | 4850 | 13 | 0.907 | 26 | 2 | 25.32 |
| 16 RX | 4856 | 13 | 0.950 | 25 | 2 | 25.32 |
| 16 TX | 4860 | 13 | 1.003 | 25 | 2 | 25.32 |
| 17 RX | 4866 | 13 | 1.083 | 25 | 2 | 25.32 |
| 17 TX | 4870 | 13 | 1.132 | 25 | 2 | 25.32 |
| 18 RX | 4876 | 14 | 0.632 | 25 | 2 | 25.32 |
| 18 TX | 4880 | 14 | 0.681 | 25 | 2 | 25.32 |
| 19 RX | 4886 | 14 | 0.755 | 25 | 2 | 25.32 |
| 19 TX | 4890 | 14 | 0.799 | 25 | 2 | 25.32 |
| 20 RX | 4896 | 14 | 0.847 | 24 | 2 | 25.32 |
| 20 TX | 4900 | 14 | 0.895 | 24 | 2 | 25.32 |
| 21 RX | 4906 | 14 | 0.964 | 24 | 2 | 25.32 |
| 21 TX | 4910 | 14 | 1.015 | 24 | 2 | 25.32 |
| 22 RX | 4916 | 14 | 1.093 | 24 | 2 | 25.32 |
| 22 TX | 4920 | 14 | 1.141 | 24 | 2 | false lock (counted 110) |
| 23 RX | 4926 | 15 | 0.659 | 24 | 2 | 25.32 |
| 23 TX | 4930 | 15 | 0.709 | 24 | 2 | 25.32 |
| 24 RX | 4936 | 15 | 0.778 | 24 | 2 | 25.32 |
| 24 TX | 4940 | 15 | 0.820 | 24 | 2 | 25.32 |
| 25 RX | 4946 | 15 | 0.893 | 24 | 2 | 25.32 |
| 25 TX | 4950 | 15 | 0.942 | 24 | 2 | 25.32 |
| 26 RX | 4956 | 15 | 1.009 | 24 | 2 | 25.32 |
| 26 TX | 4960 | 15 | 1.062 | 24 | 2 | 25.32 |

#### ff_cold

`signoff sim signoff/katydid.toml model --corner ff_cold --out build/out-model-ff_cold` (schematic netlists;
9 min 11 s of wall time, 15.8 core-minutes, two ngspice runs at once). The fit as printed:

```
detector at TGT 3 (band 8, transistors): AMP_HI 0 at 1.139 Vpp, 1 at 1.243 Vpp; threshold 1.191 Vpp
detector at TGT 7, code 63, band 8 (transistors): 2.848 Vpp, AMP_HI 0
detector at TGT 7, code 63, band 0 (transistors): 2.76 Vpp, AMP_HI 0
detector at TGT 7, code 63, band 15 (transistors): 2.931 Vpp, AMP_HI 0
swing fit, band 0: Vpp is 2.914 (1 - exp(-(AMP - 0.04) / 23.13)) V, worst miss 38.3 mV over 6 codes
swing fit, band 8: Vpp is 2.944 (1 - exp(-(AMP - 0.00) / 20.94)) V, worst miss 50.6 mV over 9 codes
swing fit, band 15: Vpp is 2.994 (1 - exp(-(AMP - 0.04) / 19.89)) V, worst miss 64.2 mV over 6 codes
detector at TGT 7: AMP_HI 0 at code 63 in every band measured (up to 2.931 Vpp); model threshold 3.031 Vpp (above them)
model fit at ff_cold (transistor points: 72, 72 in the tank fit)
  VCO: f is 1/(2 pi sqrt(L C)), L 1.2 nH (the coil)
  C is C_band + cv1 x + cv2 x^2 + cv3 x^3 + ka1 d + ka2 d^2 + ka3 d^3 + cdet DET_EN, with x the VTUNE less 0.945 V and d the swing less 1.2 Vpp
  C_band (fF), bands 0..15: 924.85 915.01 902.60 890.20 877.82 865.44 853.10 841.58 828.72 816.83 804.50 792.22 779.94 767.73 755.57 745.58
  varactor cv1 -37.25 fF/V, cv2 -2.797 fF/V2, cv3 9.67 fF/V3
  amplitude ka1 31.87 fF/V, ka2 68.62 fF/V2, ka3 -26.34 fF/V3; detector load cdet 1.348 fF
  swing: Vpp is vm (1 - exp(-(AMP - a0)/ac)) (1 + sv x); vm 2.914 + 0.001968 b + 0.0002256 b2 V, a0 0.04 + -0.01071 b + 0.0007143 b2, ac 23.13 + -0.3392 b + 0.008226 b2, sv 0.04931 1/V
  model against every transistor point: f within 20.19 MHz (worst at band 14, VTUNE 1.4700 V, AMP 11), swing within 117 mV; at the tuning points (each band at its calibrated code, DET_EN 0) f within 20.19 MHz
  detector: AMP_HI is 1 when Vpp > 1.191 V at TGT 3, > 3.031 V at TGT 7 (other TGT: the TGT 3 threshold + 0.1 V a step, a design value); 19 of 19 TGT-3 readings on transistors agree
  pump: Icp (uA) codes 0..7: 88.1 113.2 138.4 163.5 188.7 213.8 239.0 264.1; Icp is 88.05 + 25.151 code uA, within 0.00 %; UP/DN mismatch up to -0.04 %
  park: 0.9308 V behind 5938 ohm with CP_EN 1; with CP_EN 0 (VT_HOLD 1) open (4.002e-12 S); window comparator on CPOUT: TUNE_LO below 0.413 V, TUNE_HI above 1.505 V
  PFD: reset pulse 0.212 ns at zero offset, REF to UP 320.5 ps, REF_DLY 1.146 ns behind REF, FDIV_DLY 1.146 ns behind FDIV
  dividers: I edge to FDIV 114.5 ps (CK_MMD to FDIV), first FDIV edge on the 15th I edge after release (5.968 ns at 4.96 GHz)
  band centres (GHz, VTUNE 0.945 V, each band at its calibrated code 13 12 12 12 12 12 12 11 11 11 11 11 11 11 11 11): 4.7729 4.8038 4.8355 4.8678 4.9006 4.9340 4.9681 5.0090 5.0466 5.0821 5.1197 5.1581 5.1973 5.2372 5.2779 5.3120
  band steps (MHz): 30.9 31.7 32.3 32.8 33.5 34.0 41.0 37.6 35.4 37.6 38.3 39.2 39.9 40.7 34.1; mean 35.9 MHz; race offset (half a mean step) 0.356 % of f, 0.91 FDIV periods in 256, RACE_OFS 23 in the logic's steps of 0.78 MHz at the VCO (its reset value, which the cold start uses: 25)
```

- cold start at ff_cold: 32 of 32 LOs locked truly, in 25.32 to 25.66 us
- TGT 7 cold start, channel 26 transmit: AMP_ERR 1 at the run's end (5.69 us)
- loop at the highest Icp x gain (channel 11 transmit (LO 2405 MHz, VCO 4810 MHz)): Icp 188.7 uA, gain 45.9 MHz/V at I, N 24.05: crossover 0.892 MHz, phase margin 55.5 deg, closed-loop -3 dB 1.495 MHz, peaking 1.346 dB
- loop at the lowest Icp x gain (channel 12 receive (LO 2408 MHz, VCO 4816 MHz)): Icp 163.5 uA, gain 44.0 MHz/V at I, N 24.08: crossover 0.7598 MHz, phase margin 57.32 deg, closed-loop -3 dB 1.256 MHz, peaking 1.431 dB
- amp_error_flag = 1

| LO | VCO MHz | band | VTUNE at LOCK (V) | AMP | ICP | lock time (us) |
|---|---|---|---|---|---|---|
| 11 RX | 4806 | 1 | 1.043 | 13 | 4 | 25.53 |
| 11 TX | 4810 | 1 | 1.089 | 13 | 4 | 25.59 |
| 12 RX | 4816 | 2 | 0.803 | 13 | 3 | 25.42 |
| 12 TX | 4820 | 2 | 0.847 | 13 | 3 | 25.41 |
| 13 RX | 4826 | 2 | 0.830 | 12 | 3 | 25.39 |
| 13 TX | 4830 | 2 | 0.886 | 12 | 3 | 25.40 |
| 14 RX | 4836 | 2 | 0.947 | 12 | 3 | 25.47 |
| 14 TX | 4840 | 2 | 0.995 | 12 | 3 | 25.44 |
| 15 RX | 4846 | 2 | 1.062 | 12 | 3 | 25.49 |
| 15 TX | 4850 | 2 | 1.107 | 12 | 3 | 25.57 |
| 16 RX | 4856 | 3 | 0.808 | 12 | 3 | 25.33 |
| 16 TX | 4860 | 3 | 0.852 | 12 | 3 | 25.33 |
| 17 RX | 4866 | 3 | 0.925 | 12 | 3 | 25.33 |
| 17 TX | 4870 | 3 | 0.964 | 12 | 3 | 25.33 |
| 18 RX | 4876 | 3 | 1.036 | 12 | 3 | 25.46 |
| 18 TX | 4880 | 3 | 1.075 | 12 | 3 | 25.41 |
| 19 RX | 4886 | 3 | 1.138 | 12 | 3 | 25.66 |
| 19 TX | 4890 | 4 | 0.826 | 12 | 3 | 25.32 |
| 20 RX | 4896 | 4 | 0.896 | 12 | 3 | 25.32 |
| 20 TX | 4900 | 4 | 0.941 | 12 | 3 | 25.32 |
| 21 RX | 4906 | 4 | 1.000 | 12 | 3 | 25.32 |
| 21 TX | 4910 | 4 | 1.046 | 12 | 3 | 25.32 |
| 22 RX | 4916 | 4 | 1.113 | 12 | 3 | 25.32 |
| 22 TX | 4920 | 5 | 0.788 | 12 | 3 | 25.33 |
| 23 RX | 4926 | 5 | 0.859 | 12 | 3 | 25.33 |
| 23 TX | 4930 | 5 | 0.903 | 12 | 3 | 25.33 |
| 24 RX | 4936 | 5 | 0.968 | 12 | 3 | 25.33 |
| 24 TX | 4940 | 5 | 1.008 | 12 | 3 | 25.33 |
| 25 RX | 4946 | 5 | 1.075 | 12 | 3 | 25.45 |
| 25 TX | 4950 | 5 | 1.106 | 12 | 3 | 25.58 |
| 26 RX | 4956 | 6 | 0.813 | 12 | 3 | 25.33 |
| 26 TX | 4960 | 6 | 0.855 | 12 | 3 | 25.33 |


### Planted fault

`tests/faults/amp_tgt7_decode.patch` (a deliberate test bug, applied to a copy with `patch -p1`, then
`make netlists`): the first switch of the amp_reader's TGT 7 decode takes its gate from VDD, so TGT 7 is
left with its binary steps and becomes reachable. Since 518be4d the fault reruns the amperr bench, which
reads it the same way (`doc/notes/cost.md`). As first built on the model bench: it measured the detector on transistors,
finds AMP_HI = 1 at code 63 with TGT 7, runs the TGT 7 search, and its TGT 7 cold start calibrates
without AMP_ERR: `amp_error_flag = 0`. Entry for signoff/katydid.toml:

    [[fault]]
    patch = "tests/faults/amp_tgt7_decode.patch"
    build = "make netlists"
    fails = "spec:amp_error_flag"

Checked once at tt on a copy (`git worktree add` of the model bench as of the corner runs, the patch,
`make netlists`, `signoff sim signoff/katydid.toml model --corner tt --out build/out-fault`; 9 min 54 s):
TGT 7 at code 63 read AMP_HI 1 in bands 0, 8 and 15 (2.18, 2.32, 2.47 Vpp); the TGT 7 search at band 8 put
the threshold at 1.58 Vpp (AMP_HI 0 at 1.562, 1 at 1.597 Vpp); the TGT 7 cold start ended with AMP_ERR 0,
and signoff read "row amp_error_flag, missed: 0 (at least 1, at most 1) at tt". On the clean tree the same
bench at tt prints amp_error_flag = 1.

### Not done

- The swing model is a poor fit at ff_cold at small codes (worst 117 mV; the model's f misses a tuning
  point by 20 MHz in band 14 at AMP 11, VTUNE 1.47 V): the fit keeps a0 >= 0 and one saturation shape.
- The varactor term is shared by all bands; a band-dependent slope would tighten the 2..5 MHz misses at tt
  and ss_hot.
- The filter is the drawn values at nominal sheet values (not measured at the corner); no jitter
  (the noise budget is `model/noise_budget.py`, run by the model bench); the detector's settling is not modelled (its decision is immediate).

## The settle deck (loop bench)

### What the settle deck computes

REF, 100 MHz: XSPICE `d_osc` with a constant frequency; its first rising edge is placed at
`ref_t0 = 23.5 / f_I0 + t_div`, the first FDIV edge expected at lock, `f_I0 = c0/2`.

PFD: two `d_dff` (D = 1, clocked by REF and FDIV, clock-to-output `t_pfd`), reset by AND(UP, DN) through
`t_rst` (rise delay of the AND). Every XSPICE delay is set in the deck (none is left at its 1 ns default).

Pump, from the UP/DN levels u, d in 0..1 (`dac_bridge`, edges `t_cp`):

    i_cp = Icp * ((1 + m/2) * u * k_up - (1 - m/2) * d * k_dn)        m = cp_mm, current into CPOUT
    k_up = clamp((vcp_hi - V(CPOUT)) / 50 mV, 0, 1),  k_dn = clamp((V(CPOUT) - vcp_lo) / 50 mV, 0, 1)

(the k terms are the pump's compliance, 1 between vcp_lo + 50 mV and vcp_hi - 50 mV: a loop that cannot
reach its frequency rails VTUNE near vcp_hi or vcp_lo instead of at an unphysical voltage).

Filter, ideal elements: C1 CPOUT-0, R2-C2 CPOUT-0, R3 CPOUT-VTUNE, C3 VTUNE-0.

VCO (`model/vco.va`, OpenVAF, continuous time only):

    f_vco = c0 + c1 (v - 0.9) + c2 (v - 0.9)^2 + c3 (v - 0.9)^3      [GHz], v = V(VTUNE), floor 0.1 GHz
    V(fi) = f_vco / 2                                                 [V], 1 V per GHz of the I rate

I edges: `d_osc` on V(fi) with the line 1 GHz/V (1 Hz at 0 V so the first DC pass is legal). `d_osc`
integrates phase, `phi += f * (t_n - t_(n-1))`, and schedules each edge from the phase left to the next
half cycle, so an edge time does not depend on the analog step.

Divider (`model/mmd_model.sv` through `d_cosim`, Icarus, one input vector `ck[0:0]`, one output vector
`fdiv[0:0]`): a counter of I rising edges with modulus

    M = 16 + P,  P = 8 + y,  y = mash2(clk = FDIV, frac = FRAC)  =>  M = 24 + y in 23..26

loaded on the I edge that ends a cycle (the y from the previous FDIV rising edge); FDIV rises on that edge
and falls 12 I cycles later; `d_cosim delay = t_div` is the divider latency. The mean of M is
24 + FRAC/2^20 (plus the MASH dither's 4.8e-7). FRAC is a compile-time parameter of the .vvp
(`iverilog -Pmmd_model.FRAC=...`), so each channel has its own `build/model/mmd_FRAC.vvp`.
For a run from a given state (the loop bench's model runs from the transistors' state at its REF step,
doc/notes/pump.md) two more compile-time parameters: SKIP, the MASH's clocks before the run (it leaves
reset at once and is clocked SKIP times, 1 fs apart, before the first I edge), and CNT0, the counter's
start, so the first FDIV rise comes on I edge 24 - CNT0. With SKIP = j the cycle after the first FDIV rise
has the modulus of the cycle after FDIV rise j + 1 of a run from power-on (checked in Icarus: the same
cycle lengths over 23 cycles, SKIP 7, CNT0 15).

Figures, from the last 10 REF rising edges before `tstop - 2 ns` (edge probes are equal `dac_bridge`s,
crossing at 0.5):

    pfd_error_model_ns = max_k |t_FDIV,k - t_REF,k|       div_ref_mean_ns = mean_k (t_FDIV,k - t_REF,k)
    vtune_settled      = mean of V(VTUNE) over those 10 cycles
    v_c1, v_c2, v_c3   = V(CPOUT), V(C2 node), V(VTUNE) 1 ns before the last of those REF edges (pump idle)

With `ref_step > 0` (REF delayed by `ref_step` from the first REF low phase after `t_step`) the deck prints
instead `step_time_us` (the switch instant), `step_vtune_pre` (V(VTUNE) mean over the 1 us before it),
`step_vtune_min_mv`, `step_vtune_max_mv` (instantaneous, ripple included) and `step_dvtune_Xus_mv`
(V(VTUNE) mean over one REF cycle from X us after the step, minus `step_vtune_pre`).

### Runs and results (example values: c0 4.96 GHz, c1 0.05 GHz/V, c2 = c3 = 0, Icp 100 uA, R2 18k,
C2 60p, C1 3p, R3 5k, C3 1.5p, t_rst 0.3 ns, t_div 0.5 ns, VTUNE from 0.85 V, tstop 16 us, FRAC 838861)

`make model-check` (ngspice-45, one thread; 2.3..2.9 s user + 2.8..3.5 s system, 5..7.5 s wall on the
shared machine):

    vtune_settled = 9.000458e-01
    v_c1 = 8.984922e-01
    v_c2 = 8.999522e-01
    v_c3 = 8.984168e-01
    pfd_error_model_ns = 1.613511e-01
    div_ref_mean_ns = 2.506001e-04
    model-check: locked

The FDIV-REF offsets over the last 10 cycles are 0, ±80.6 and ±161 ps: multiples of T_I/5, the phase
pattern of the MASH at frac = 0.8 = 4/5. The same run to 24 us gives vtune_settled 0.900036 V (0.01 mV
from the 16 us value) and pfd_error_model_ns 0.161. With cp_mm = 0.05: div_ref_mean_ns = -0.0171
(FDIV leads so that the 5 % stronger UP during the 0.3 ns overlap is cancelled; -0.015 ns by hand).
With c0 = 4.70 GHz (the loop cannot reach 4.96 GHz) VTUNE rails at 1.695 V and the deck prints
pfd_error_model_ns = 2.32, which `make model-check` reports as not locked.

`make model-step` (ref_step = 1 ns, switch at 8.018 us; 3.6 s user, 4.5 s system) against `python3 model/loop_linear.py`
(continuous-time loop, same values, Kvco,I = 25 MHz/V, N = 24.8):

| VTUNE change after the step | model (mean over a REF cycle) | linear |
|---|---|---|
| 0.5 us | -124.4 mV | -125.9 mV |
| 1 us | -53.9 mV | -55.2 mV |
| 2 us | +11.9 mV | +11.1 mV |
| 4 us | +4.7 mV | +4.1 mV |
| minimum | -158.9 mV (instantaneous, ripple included) | -155.2 mV at 0.24 us |

`loop_linear.py` at these values: crossover 0.297 MHz, phase margin 54.8 deg, closed-loop -3 dB 0.454 MHz,
peak 2.7 dB; at Kvco,I 60 MHz/V and N 24.4 it gives 0.641 MHz, 58.5 deg, 1.041 MHz, 1.6 dB, the figures of
the architecture's filter line.

Plots (`make model-plots`): `doc/plots/model_lock.png` (settle at the example values),
`doc/plots/model_step.png` (REF-cycle mean of VTUNE around the 1 ns step).

The settle starts with a dip of VTUNE to 0.76 V: the first FDIV cycles run at modulus 24 (the power-on
modulus, then the MASH's y = 0 out of reset) against a mean of 24.8, so FDIV runs ahead by about 1 ns
before the loop pulls it back. From 6 us on
VTUNE stays within 3 mV of 0.90 V; the steps of the ripple band at 7.7 and 13.4 us are the dither changing
the MASH's 5-cycle pattern (the REF-cycle mean in the step plot moves by under 1 mV there).

## Design failures met

Moved to `doc/design-notes.md`, section 'Behavioural loop model'.
