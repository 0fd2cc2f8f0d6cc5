# Design notes: failures met, their causes and fixes

Each design failure met while building katydid-lo, as symptom, cause and fix, by area. The figures name
the run that showed them; all runs are at tt on the schematic netlists unless a note says otherwise.
What each area built and measured is in `doc/notes/AREA.md`.

## Loop design from the measured gain (review findings F5, F14)

The filter is sized for the highest VCO gain measured, not for a planned one, and the pump table (ICP by
band, `doc/notes/pump.md`) holds Icp x Kvco,I near the design point 100 uA x 60 MHz/V. The figures are
`model/filter_design.py` (phase-domain open loop, NumPy) at the table's Icp and each corner's own filter
values (`signoff sim signoff/katydid.toml filter --corner X`: R2 18.00 / 20.46 / 15.45 kohm, C2 59.48 / 66.75 /
52.59 pF at tt / ss_hot / ff_cold).

Every band at every corner, gains from the resized VCO's band tables (doc/notes/vco.md: `VCO_BENCH_JOBS=1
signoff sim signoff/katydid.toml vco --corner X --out build/out-vco-X`, each corner's window), Icp at the
table's code from the cpump and bias benches at the corner:

    python3 model/filter_design.py --table model/pump_table.txt --n 24.03 24.8

| corner, case | band, Icp x Kvco,I | N | crossover | phase margin | closed-loop -3 dB | peaking |
|---|---|---|---|---|---|---|
| ff_cold, highest gain | 15, 102 uA x 55.5 MHz/V | 24.03 | 0.557 MHz | 58.2 deg | 0.867 MHz | 2.10 dB |
| ff_cold, highest gain | 15, 102 uA x 55.5 MHz/V | 24.80 | 0.542 MHz | 58.0 deg | 0.842 MHz | 2.14 dB |
| ff_cold, lowest gain | 0, 139 uA x 41.3 MHz/V | 24.03 | 0.564 MHz | 58.2 deg | 0.878 MHz | 2.08 dB |
| ff_cold, lowest gain | 0, 139 uA x 41.3 MHz/V | 24.80 | 0.548 MHz | 58.1 deg | 0.853 MHz | 2.12 dB |
| ff_cold, highest Icp x Kvco | 11, 120 uA x 52.9 MHz/V | 24.03 | 0.617 MHz | 58.6 deg | 0.970 MHz | 1.95 dB |
| ff_cold, highest Icp x Kvco | 11, 120 uA x 52.9 MHz/V | 24.80 | 0.601 MHz | 58.5 deg | 0.941 MHz | 1.99 dB |
| ff_cold, lowest Icp x Kvco | 12, 102 uA x 53.7 MHz/V | 24.03 | 0.541 MHz | 58.0 deg | 0.840 MHz | 2.14 dB |
| ff_cold, lowest Icp x Kvco | 12, 102 uA x 53.7 MHz/V | 24.80 | 0.526 MHz | 57.8 deg | 0.816 MHz | 2.18 dB |
| ss_hot, highest gain | 15, 120 uA x 47.9 MHz/V | 24.03 | 0.678 MHz | 55.7 deg | 1.135 MHz | 1.37 dB |
| ss_hot, highest gain | 15, 120 uA x 47.9 MHz/V | 24.80 | 0.660 MHz | 56.1 deg | 1.103 MHz | 1.38 dB |
| ss_hot, lowest gain | 0, 164 uA x 32.5 MHz/V | 24.03 | 0.635 MHz | 56.5 deg | 1.057 MHz | 1.40 dB |
| ss_hot, lowest gain | 0, 164 uA x 32.5 MHz/V | 24.80 | 0.618 MHz | 56.8 deg | 1.026 MHz | 1.42 dB |
| ss_hot, highest Icp x Kvco | 11, 142 uA x 43.0 MHz/V | 24.03 | 0.713 MHz | 55.1 deg | 1.197 MHz | 1.36 dB |
| ss_hot, highest Icp x Kvco | 11, 142 uA x 43.0 MHz/V | 24.80 | 0.694 MHz | 55.4 deg | 1.163 MHz | 1.36 dB |
| ss_hot, lowest Icp x Kvco | 12, 120 uA x 43.8 MHz/V | 24.03 | 0.629 MHz | 56.6 deg | 1.045 MHz | 1.41 dB |
| ss_hot, lowest Icp x Kvco | 12, 120 uA x 43.8 MHz/V | 24.80 | 0.612 MHz | 56.9 deg | 1.015 MHz | 1.43 dB |
| tt, highest gain | 15, 114 uA x 55.4 MHz/V | 24.03 | 0.679 MHz | 58.0 deg | 1.110 MHz | 1.54 dB |
| tt, highest gain | 15, 114 uA x 55.4 MHz/V | 24.80 | 0.660 MHz | 58.2 deg | 1.077 MHz | 1.56 dB |
| tt, lowest gain | 0, 155 uA x 38.7 MHz/V | 24.03 | 0.651 MHz | 58.3 deg | 1.059 MHz | 1.58 dB |
| tt, lowest gain | 0, 155 uA x 38.7 MHz/V | 24.80 | 0.633 MHz | 58.4 deg | 1.027 MHz | 1.61 dB |
| tt, highest Icp x Kvco | 11, 135 uA x 50.3 MHz/V | 24.03 | 0.722 MHz | 57.6 deg | 1.188 MHz | 1.49 dB |
| tt, highest Icp x Kvco | 11, 135 uA x 50.3 MHz/V | 24.80 | 0.702 MHz | 57.8 deg | 1.153 MHz | 1.51 dB |
| tt, lowest Icp x Kvco | 12, 114 uA x 51.1 MHz/V | 24.03 | 0.633 MHz | 58.4 deg | 1.026 MHz | 1.61 dB |
| tt, lowest Icp x Kvco | 12, 114 uA x 51.1 MHz/V | 24.80 | 0.615 MHz | 58.5 deg | 0.995 MHz | 1.63 dB |

At each corner's lock band for channel 26 (N 24.80), the gain from the loop bench's own fit of that band on
transistors (settled tuning points over the corner's window, the resized VCO) and the pump current it
measured at the table's code (pump with bias_gen, at the lock's VTUNE):

| corner (run) | lock band, Icp x Kvco,I | crossover | phase margin | closed-loop -3 dB | peaking |
|---|---|---|---|---|---|
| tt (bc14448, beta-multiplier bias, code 2) | 12, 113.9 uA x 51.1 MHz/V (0.97) | 0.616 MHz | 58.5 deg | 0.996 MHz | 1.63 dB |
| ss_hot (bc14448, code 2) | 15, 120.4 uA x 45.4 MHz/V (0.91) | 0.631 MHz | 56.6 deg | 1.049 MHz | 1.41 dB |
| ff_cold (bc14448, code 3) | 6, 120.1 uA x 49.7 MHz/V (1.00) | 0.570 MHz | 58.3 deg | 0.888 MHz | 2.07 dB |
| tt (resized VCO, table code 2) | 12, 111.2 uA x 50.1 MHz/V (0.93) | 0.592 MHz | 58.7 deg | 0.953 MHz | 1.67 dB |
| ff_cold (resized VCO, table code 3) | 5, 163.5 uA x 51.1 MHz/V (1.39) | 0.765 MHz | 58.7 deg | 1.229 MHz | 1.70 dB |
| ss_hot (first-cut VCO, first-guess code 1) | 14, 74.4 uA x 51.6 MHz/V (0.64) | 0.463 MHz | 58.7 deg | 0.746 MHz | 1.68 dB |
| ff_cold (first-cut VCO, first-guess code 4) | 2, 188.6 uA x 50.1 MHz/V (1.58) | 0.852 MHz | 58.3 deg | 1.385 MHz | 1.59 dB |

(`python3 model/filter_design.py --icp I --kvco K --n 24.8 --r2 .. --c3 ..` with the corner's filter values;
the runs are those of doc/notes/pump.md, 'Loop bench runs'.)

At a given corner the phase margin moves little with Icp x Kvco,I: the phase peak of the zero and the second pole (C2/C1 = 20)
is broad, and at a corner R2 and C2 move the zero and the poles together. What the spread moves is the
crossover, and with it the closed-loop bandwidth.
F14 is met on the beta-multiplier bias (commit f9fdba1, table of bc14448): Icp x Kvco,I within -3.0..+12.9 %
(tt), -12.1..+2.0 % (ss_hot) and -9.1..+5.9 % (ff_cold) of the design point. With the (VDD - VGS)/R reference
before it the spread was -10.6..+5.2, -37.0..-27.4 and +16.9..+38.9 %, since that reference moved -18 / +24 %
with the corner, the same way as the gain of a given band. The phase margin now moves with the corner: at
ss_hot the filter's R2 C2 is 1.28 times tt's, and with Icp x Kvco,I near the design point the crossover
sits above its phase peak (55.1..56.9 deg; doc/notes/pump.md).

## Loop bench and project tools

### Band codes stepped inside one transient read wrong frequencies
- Symptom: the first loop-bench band sweep (all 16 codes stepped every 3 ns in one transient, `signoff sim
  signoff/katydid.toml loop --corner tt`) read band 8 at 4.704 GHz, below band 7 (4.883 GHz), and band 4 only
  12 MHz above band 3.
- Cause: a bank switch that opens leaves its drain to the weak off-state pull-up, which takes far longer than
  3 ns to lift it; until then the open unit still loads the tank.
- Fix: the bench searches the band as the logic will, MSB first, each band from its own operating point
  (five short runs instead of one long sweep), and takes the nearer of the last band below the channel and
  the one above it.

### At ff_cold the calibrated code pushed channel 26 out of the chosen band's window
- Symptom: in the first whole run (`signoff run`, clean clone) the loop bench at ff_cold stopped with
  "4.96 is not reached": band 4 read 4.961 GHz at VTUNE 0.9 V and AMP_START (code 40, 2.22 Vpp), but at the
  calibrated code 22 it covered only 4.980..5.046 GHz.
- Cause: the amplitude push. At ff_cold the swing at AMP_START is far above target, so the step down to the
  calibrated code moves f by about 47 MHz, more than a band step (the plan's finding F4 and the second review's case 3).
- Fix: the bench verifies after calibration as the sequencer will: if the channel lies outside the band's
  window, it steps the band toward it and calibrates again (ff_cold: band 3, VTUNE 0.657 V).

### DIV ran up to 1.16 ns early in the first ten cycles after release
- Symptom: with the MASH driving the divider, the transistor loop (`signoff sim signoff/katydid.toml loop
  --corner tt`) printed pfd_error_ns 1.159: DIV - REF went -0.35, -0.70, -1.04 ... ns, bounded but all early,
  and the ten moduli averaged 24.6, not 24.8.
- Cause: REF was aligned on the first divider edge after release. The next two cycles run at modulus 24 (the
  word held in reset, then the modulator's one-cycle latency), so the first ten cycles lack two I periods of
  the steady sequence; a checking run of the dividers with the MASH (ideal 4.96 GHz input) showed the divider
  itself following P one cycle late, as designed.
- Fix: the locked run aligns REF on the fourth divider edge after release, when the modulus word is already
  the MASH's steady sequence; the ten measured cycles follow that edge.

### The divider ran at modulus 16 in the transistor loop
- Symptom: the first whole transistor loop run (`signoff sim signoff/katydid.toml loop --corner tt`) printed
  pfd_error_ns 3.04: FDIV every 6.43 ns, 16 CK periods, and DIV - REF swinging by 3.5 ns a cycle.
- Cause: P3..P0 from the MASH stayed at 0 V. In that deck the divider's reset is low from time zero and no FDIV
  edge comes while it is low, so the co-simulated modulator's asynchronous reset never saw a negative edge and
  its state stayed X. The MASH's own check deck had a clock edge during reset and did not show it.
- Fix: the co-simulation wrapper (tb/mash2_cosim.sv) starts its rst_n high and takes the input 1 ps in, so a
  reset held from time zero acts as the power-up reset does; `make cosim-check` still equals the RTL bench.

### Waveform files written into the project root
- Symptom: the loop bench stopped with 'no waveform file .../bands.txt' and a bands.txt appeared in the root.
- Cause: ngspice writes `wrdata` files relative to its working folder, and signoff starts commands in the root.
- Fix: tcl/loopdecks.tcl runs ngspice inside the run's own folder.

### Cell netlists without their leaves, kit cells not copied
- Symptom: the first div2 and pump runs failed with unknown subcircuits.
- Cause: in the Makefile's pattern rule a '%' inside a second-expansion patsubst is replaced by the stem, so
  no leaf was a prerequisite; and tcl/kitcells.tcl's regular expression could not cross lines, then, once
  it could, matched from the first named cell to the last '.ends' of the kit file.
- Fix: the Makefile names each block's leaves by a foreach (the per-area rule files that stood in for it,
  mk/vco.mk, mk/dividers.mk and mk/pump.mk with its own awk copy of the kit cells, are gone); kitcells.tcl
  copies cells line by line.

### Tuning points stepped inside one transient read 14 MHz low
- Symptom: the loop bench at tt read band 9 at 4.9584 GHz at VTUNE 0.9 V in its tuning sweep (VTUNE stepped
  every 3 ns), and 4.9726 GHz at the same code and VTUNE in the verify run (VTUNE constant from the
  operating point); the fitted gain was 78 MHz/V, against 104 MHz/V settled.
- Cause: the varactor gates sit behind 46 kohm on about 260 fF (about 12 ns); a 3 ns step reads the gates
  still displaced by the last VTUNE step, so the fit lagged the settled curve and the transistor loop started
  14 MHz off the frequency the model had settled at.
- Fix: each tuning point is its own run from its operating point (two at once); band 9 then reads
  4.9212..5.0248 GHz over the window, 99..105 MHz/V.

### The step response rode on the loop's start-up
- Symptom: the first stepped run (`signoff sim signoff/katydid.toml loop --corner tt`, step after five locked
  cycles, response taken against the mean of those five) showed VTUNE rising by 44 mV after a REF delay that
  must lower it, then falling; the unstepped run rose by 10 mV over its cycles 8..10 too.
- Cause: the transistor run starts with REF on one divider edge, so the MASH's phase pattern (0.69 ns peak to
  peak) has a mean of about +0.25 ns against REF; the loop's own settling from that (and from the lagging
  tuning fit above) is as large as the first cycles of the step response.
- Fix: the step comes after the ten locked cycles, and the response is the stepped run's REF-cycle means of
  VTUNE minus the unstepped run's over the same cycles (both from the same state, with the same MASH
  sequence, so the start-up cancels); the model's response is taken the same way.

### The pump slept through the first seven locked cycles
- Symptom: in the locked run at tt VTUNE stayed flat at its start value for about 70 ns after FLAG, then rose
  by 90 mV (doc/plots/loop_tt_lock.png of that run); DIV - REF showed the MASH pattern with a mean of +0.35 ns.
- Cause: the deck enabled the pump at FLAG; with EN low, cpump_bias holds PB and NB at the rails, and the
  10 uA reference then takes about 70 ns to charge the gates of the 21 units and the tails, so the loop ran
  open until then. The sequencer enables the pump during the park, before it closes the loop.
- Fix: the deck holds EN high from the start (the operating point has the bias settled) with VT_HOLD high
  (legs off) until FLAG, which drops VT_HOLD. The park's 5 kohm pull toward VDD/2 then moved VTUNE from
  0.773 to 0.836 V before FLAG (tt), so CPOUT is also held at its settled model value through a switch that
  FLAG opens.

### The stepped run ended before its last window
- Symptom: "average: window 2.470e-7 .. 2.570e-7 is outside the waveform 0 .. 2.550e-7".
- Cause: the run's length counted the cycles from release, not from the aligned REF edge four divider cycles
  later.
- Fix: both runs last nalign + step_pre + step_post + 1 cycles after release.

### BAND_ERR at ff_cold on the resized VCO: one proportional step of the amplitude code
- Symptom: `signoff sim signoff/katydid.toml loop --corner ff_cold` (the resized VCO) stopped with "BAND_ERR:
  band 8 fails the verify races after one re-close": the search at code 20 chose band 9 (4.952 GHz at the
  centre), and at the calibrated code 13 band 9 read 5.051 GHz, band 8 at code 11 5.040 GHz, 80..91 MHz above
  the channel, three band steps.
- Cause: the bench calibrated with one proportional step from AMP_START (code 40, 2.46 Vpp, to code 20), but at
  ff_cold the swing is far from proportional to the code (code 20 gave 1.82 Vpp, code 11 1.24 Vpp), so the
  band search ran at 1.8 Vpp and the push from 1.8 to 1.2 Vpp (+100 MHz here) outran the one re-close.
- Fix: the bench's calibration repeats the estimate until the swing is within 5 % of 1.2 Vpp (at most four
  runs), as the detector's search would land, so the band search runs at the calibrated swing.

## Spur bench (row ref_spur, doc/notes/spur.md)

### The closed loop needed 1.5 us to settle from REF's phase
- Symptom: the first closed run (PFD, pump, bias and filter on transistors, behavioural VCO, divider started on
  REF's grid, tt, VLOCK 0.741 V and KVCO 100 MHz/V put in by hand, at most 10 ps a step) took 233 s of one core for 1.5 us; the divider drifted from 0 to
  63 ps behind REF and back to 57 ps, and the pump still gave +0.57 fC a cycle after 140 cycles.
- Cause: the lock's static phase error (reset delays, pump mismatch, charge injection) is about 50 ps behind
  REF; from 0 ps the loop pulls it in at its own bandwidth (crossover about 0.6 MHz, the zero at 150 kHz).
- Fix: two open-loop runs of six cycles (divider held at 0 and 100 ps behind REF) give the phase where the
  pump's net charge a cycle is zero; the closed run starts there with the filter at VLOCK and settles in 20
  cycles (at most 20 ps a step, 500 a cycle: 25 s). The lock point found at tt, 54 ps behind, is where the
  long run was heading.

### The VCO runs on the whole chain cost 22 s each
- Symptom: one band run of the loop bench's `benches/loop/chain.sp` (the whole `pll_top`, pump off) took 22 s
  of one core; the loop bench's calibration, search and tuning took 12 of them at tt: 4.4 core-minutes, over
  the bench's 4.
- Cause: the MMD behind lo_buf toggles at 2.48 GHz in reset, and the PFD, pump and bias are solved at every
  step, none of them on the tank's nets.
- Fix: `benches/spur/vco.sp` keeps everything on the tank's nets (coil, lc_vco, amp_reader, div2, lo_buf and
  the mixer load, the wires) and leaves the rest out: 6.6 s a run for the same frequency to 2 kHz.

### The drift removal took part of the ripple
- Symptom: the tcltest case of `meas::harmonic` (1 mV at 100 MHz and 0.2 mV at 300 MHz on a ramp) read the
  fundamental and the second harmonic wrong.
- Cause: the least-squares line through the window is not orthogonal to a sine over whole periods; it took a
  share of the fundamental and left a sawtooth behind.
- Fix: the drift is the line through the means of the first and the last period, which a periodic wave leaves
  flat; the case passes.

### The park slip planted for ref_spur was reported as an error, not a catch
Symptom: signoff's fault stage on a copy with the PARK/PARKB slip ended "ERROR spec ... ref_spur: 2 of 3 runs
gave no value" (no lock at tt and ss_hot). Cause: the slip stops the loop locking, so the bench prints no
figure, and a ±Icp square wave through the filter gives at most -42.2 dBc, so no slip that keeps the loop
locked can fail the row by its figure (doc/notes/spur.md). Fix: the entry and its patch were taken out; the
second circuit fault is lo_buf's Q pair on the wrong CML phases, caught by iq_error_corners. The strongest
filter slip and the strongest locked pump leak were run after it and stay met (doc/attempts/spur_fault.md).

## Oscillator: coil, lc_vco, amp_reader

### The core drew 47 uA at a code meant for 1.5 mA
- Symptom: no oscillation; the amplitude arrays dropped 0.1 V at 50 uA.
- Cause: the kit's res_high_po subcircuits ignore `m` and `mult` (checked: mult=4 m=4 gives the unit's
  current), so the binary weights were all one unit.
- Fix: each bit's resistor is sized by W and L (R = 2200/2^i), the MSB is two resistors in parallel.

### The regular-Vt stack starved at 1.8 V
- Symptom: 120 uA in the core with the arrays nearly shorted.
- Cause: pfet_01v8 at L 0.3 conducts 10 uA at Vsg 0.9 V (W 32); the two stacked gate voltages used all of
  VDD with nothing left for the arrays.
- Fix: nfet_01v8_lvt and pfet_01v8_lvt (pfet at its least L, 0.35) with W 40 / 64.

### The oscillation died out in the low bands
- Symptom: the kicked swing decayed at band 8 and below.
- Cause: bank switches of 4 um (about 180 ohm) gave the switched MIM a Q near 3.
- Fix: 16 um a unit (Q about 25); the unit MIM made smaller to keep the off-state step.

### The varactor covered 30 MHz instead of about 100 MHz
- Symptom: 14 MHz over half the window.
- Cause: a cap_var_lvt with W = 24 gives less capacitance than W = 5 with VM: the model is not linear in W;
  and the kit writes VM and m both, so VM = 3 is 9 units.
- Fix: W 5 L 0.18 VM 3 slices, coupling 160 fF.

### Gain peaked at 140 MHz/V in the top band
- Symptom: kvco_max_mhz_per_v = 140.3 (vco bench, tt) with the slices staggered 0.35 V.
- Cause: the C-V slopes of neighbouring slices overlapped near the window centre.
- Fix: stagger 0.45 V (ladder 0.75 / 1.20 / 1.65 V): 112 MHz/V at band 15.

### The first comparator did not decide
- Symptom: AMP_HI = 1 below the target and 0 above.
- Cause: the detector and reference sit at 0.4..0.6 V, too low for an nfet StrongARM pair.
- Fix: pfet-input StrongARM with reset-low outputs and a NOR latch.

### A command-bench deck stopped at its last step
- Symptom: "Timestep too small ... vclk#branch" at the end of a 9.5 ns run.
- Cause: a clock edge exactly at the stop time.
- Fix: clock edges at 0.7 + k ns (2 ns period) and a 10 ns run.

### The bands missed 4.78 GHz at ff_cold and the range had to grow
- Symptom: the first whole run read band 0 from 4.838 GHz at ff_cold and band 15 up to 5.053 GHz at ss_hot
  (window 0.4..1.4 V at every corner); short runs of bands 0, 1, 14, 15 at each corner's own window
  (sizing decks, not kept: VCO + coil + amp_reader off + div2 + 27 fF wiring) showed the same spread.
- Cause: the tank is mostly MIM (CF and the bank), and the kit's MIM moves +-11.5 % in area capacitance
  (sw_cap_mim_ca) plus its edge term between cap_low and cap_high; a run at tt devices with cap_low alone moved
  band 0 by +5.0 %, ff devices at -40 C with nominal caps by +0.1 %. The vertical MOM caps move +-14.4 %.
- Fix: sized at each corner's calibrated swing for tt about 4.50..5.19 GHz: wider core (its gate and junction
  capacitance is not MIM), CF 15.1 -> 13.32 um, bank unit 3.98 -> 4.02 um, varactor coupling 160 -> 165 fF.
  vco bench: f_min 4.4994 / 4.2983 / 4.7348 GHz, f_max 5.1881 / 5.0063 / 5.3908 GHz at tt / ss_hot / ff_cold.

### The frequency moved 1.5 % with the swing
- Symptom: at ff_cold band 0 read 4.721 GHz at 1.87 Vpp and 4.827 GHz at 1.30 Vpp (sizing decks); the top
  band's gain rose from 119 to 152 MHz/V when the swing fell to 1.2 Vpp.
- Cause: the varactor slices and the core's capacitances are averaged over the swing; a smaller swing sits on
  the steep part of the C-V curve.
- Fix: every sizing run uses the code that gives 1.2 Vpp at the window centre (bisection on the swing), and
  the varactor coupling was cut back (225 -> 165 fF) until the gain at ff_cold band 15 came to about 120 MHz/V.

### Band 0 did not reach 1.2 Vpp at ss_hot
- Symptom: band 0 at ss_hot gave 0.30 Vpp at code 63 (1.5 mA), band 7 0.84 Vpp.
- Cause: without a tail the pair's two gate-source drops and the pfet's body effect left little of 1.71 V
  across the arrays, and band 0's tank (all bank switches closed) has the lowest impedance.
- Fix: core pairs 40/64 -> 80/128 um and the pfet bodies on SP: 1.2 Vpp at code 44 in band 0 at ss_hot.

### The varactor gates drifted for 100 ns
- Symptom: band 7 read 4.8773 GHz at 10 ns and 4.8748 GHz at 83 ns (tt, 0.06 %; ff_cold 0.08 %).
- Cause: the slices rectify at start-up and after each VTUNE or swing step; the charge left through 46k into
  a ladder of 27 uA, about 25k seen from each tap, onto the gate and coupling capacitance: about 25 ns.
  Bypass caps on the taps only made the taps slower.
- Fix: a 90 uA ladder (about 4k at a tap) and 13k feeds: 0.019 % at tt between 10 and 83 ns, settled within
  20 ns; the vco bench measures each window 10 to 12 ns after its VTUNE step and prints settle_10_100_pct.

### The detector's threshold moved from 0.92 to 1.28 Vpp over the corners
- Symptom: the amp bench (band 7, TGT 3) read vpp_th 1.067 at tt, 0.919 at ss_hot, 1.275 at ff_cold.
- Cause: two terms. The replica core set CMR 45 mV above the oscillating tank's common mode at ff_cold and
  5 mV below it at ss_hot (the tank's mean moves with the swing, a static replica does not); and the offset
  was a current from (VDD - Vgs)/55k through 2.8k, +-17 % over the corners.
- Fix: the reference is the tank's own average (2 x 20k from OUTP and OUTN) raised by a share of VDD - CM
  through resistors from VDD; the threshold then moves with VDD only.

### TGT 7 was reachable at ff_cold
- Symptom: with the new reference, amp bench at ff_cold: tgt7_margin_mv = -92 (band 15 at code 63, 2.95 Vpp).
- Cause: three series pfets of W 2 pulled CMT only 63 % of the way to VDD against the 10k averager.
- Fix: W 10 each.

### The threshold still moved with VDD, and the reference had no replica
- Symptom: amp bench at 3026f08: vpp_th 1.149 at tt, 1.093 at ss_hot, 1.209 at ff_cold (-0.056 / +0.060 V
  against the +-0.05 V plan); AMP5..AMP0 unused inside, against the specification's replica array in the bias.
- Cause: the offset was a share of VDD - CM alone, and the swing the comparator trips at is an absolute voltage.
- Fix: the reference below (a share of the replica's SPR - CM beside the share of VDD - CM).

### The replica's share alone moved the threshold the other way
- Symptom: offset from SPR - CM alone (SPR: top node of the core at 1/16 on 16 x replicas of both arrays at
  the same AMP code), 2 x 100k averager: vpp_th 1.146 at tt, 1.227 at ss_hot, 1.094 at ff_cold (checking decks:
  the amp bench's deck on the same netlists with the resistors as parameters, not kept).
- Cause: SPR - CM is the core pfet's source-gate drop plus the replica's top drop against the tank's; it is
  larger where the devices are slow and smaller at ff_cold, where VDD - CM is the other way round.
- Fix: about half of the offset current from each share (282k from VDD; 1.13M and the TGT resistors from SPR):
  1.166 / 1.173 / 1.178 Vpp at tt / ss_hot / ff_cold (amp bench at 204d241, doc/notes/vco.md).

### The first replica sat 80 mV above the core's SP
- Symptom: replica at 1/32 at rest: SPR 80 mV above the core's SP, SNR 45 mV below its SN (DC, every code).
- Cause: the replica took one core device a side (80/32, 128/32); at rest both devices of each pair conduct
  between SP and SN.
- Fix: the pairs' widths / 16 (nfet 10, pfet 16) on 16 x arrays, switch units 0.42/0.6 (top) and 0.42/1.1
  (bottom) for 16 x the arrays' unit Ron.

### DET_EN = 0 left a path from the tank through the replica
- Symptom: on the schematic, with only the top switches gated, the tank's mean (about 0.9 V) reached SPR
  through the share resistors and the replica's two diodes down to the bottom array, which AMP keeps closed.
- Cause: the bottom switches took AMP alone.
- Fix: each bottom switch takes the inverse of its top switch's NAND(AMP_i, DET_EN).

### The amplitude search flagged AMP_ERR in one band at ss_hot
- Symptom: vco bench at ss_hot with one search step every 15 ns: band 7 found code 32 and its check read
  AMP_HI = 0 (amp_err_bands = 1); the swing there was 1.091 Vpp, at the threshold.
- Cause: the first trial (32) follows AMP_START (44) by 13 ns; the envelope had not quite fallen, and read a
  few mV above the settled value, so the search kept 32 as "high" and the check at the settled swing
  disagreed.
- Fix: one step every 20 ns (two REF cycles); the logic waits at least that long before each decision.

### Runs stopped with "timestep too small" at a source corner
- Symptom: vco bench decks stopped at 45 ns and at their stop time with a step of 5e-24 s, trouble at a bank
  switch's body node; moving the d_cosim step or removing the code change did not help.
- Cause: the largest step, 4 ps, divides the 10 ps grid of the sources' corners; the step that lands on a
  corner can then be a rounding remainder.
- Fix: at most 3.9973 ps a step (runs passed with 3.3 and 3.987 ps, failed with 4 ps and with a 0.01 ps tstep).

## Dividers: div2, lo_buf, mmd

### div2 would not divide: nf = 2 devices
Symptom: tail and pair currents a fraction of the hand estimate; VB and VCK settled, outputs idle.
Cause: with this kit's model wrappers, `nf = 2` on a W = 3..6 um device selected a bin with Vth
0.66..0.70 V and a tenth of the current of the same width at `nf = 1` (nfet_01v8 W = 6, Vgs = Vds
= 0.9 V: 35 uA at nf = 2, 297 uA at nf = 1). Fix: nf = 1 devices, width by `mult`.

### div2 decayed to its symmetric state
Symptom: with .ic on both latches, the differential outputs shrank by about 3x each half input
period and settled at IP = IN, QP = QN.
Cause: 500 ohm loads with body-affected lvt pairs (sources near 0.85 V) left the hold pair's loop
gain near 1. Fix: 800 ohm loads (0.5 V a side), VCK raised to ~1.06 V so the tail keeps 0.3..0.4 V.

### xschem exit code 10 with no message
Symptom: `make build/xschem/mmd/mmd_cell.spice` failed (xschem rc 10) while the netlist was written.
Cause: the output pins FO and MO were not on any device net (the inverters drove nets named Q1, M).
Fix: the inverter outputs are the nets FO and MO themselves.

### lo_buf converter without gain
Symptom: LO_IP never crossed 10/90 % (measures found nothing); the converter's first node swung
0.55..1.18 V and its second 0.13..1.21 V.
Cause: a 0.42/0.84 svt inverter self-biased at ~0.88 V leaves the pfet near threshold: gain about
1.5 at 2.48 GHz. Fix: lvt nfet 0.6 and pfet 2.5 um in both converter inverters (full swing).

### lo_buf duty 56 %, then no LO at ss
Symptom: LO_IP high 55.9 % of the period at tt. A driver first stage of p/n 4 (3/12) gave 50.35 %
at tt, but at ss (1.71 V, 85 C) LO_IP then stayed between 0.84 and 1.74 V.
Cause: the two-inverter converter's output fell short of the rails, so the duty and the swing
hung on where the driver's first stage switched against that output's centre, which moves with
the corner. Fix: a third converter stage of the same n/p ratio as the self-biased one (so every
stage switches at the bias level at each corner) and a plain 2.5 ratio in the driver: 50.9 % at
tt, 51.2 % at ss, rail to rail. The converter now inverts, so each LO output takes the opposite
CML output. Cost: 0.8 mW (9.44 mW at tt).

### mmd P register could lose P in a long reset
Cause (found by reading the first version, not by a failing run): the register clock was
M3 + NOT(RSTN), high through the whole reset, leaving a TSPC precharged node floating for the
0.5 us band-search settle; a corrupted cycle 1 would shift the 256-edge race count by up to 15 CK
periods. Fix: CKP = M3 + NOT(RSTN).CK, so the register reloads at every CK rise in reset.

### div2 decayed to IP = IN at ss with low res (crossing corner)
Symptom: `signoff sim signoff/crossings.toml div2 --corner ss_rclo` (ss, 1.71 V, 85 C, res and cap
low) read ratio 1.027 at 4.78 and 4.98 GHz; the I output's differential swing was 1 uV, the known
symmetric state. Cause: the 2.85 x 4.75 um loads are 684 ohm at tt but 600 ohm there, and slow
devices at 85 C left the hold pair's gm*R under 1 (ss_hot, with high res, has 796 ohm). Fix: 2.85 x
6.5 um (775 ohm at that corner, 884 at tt): ratio 2 at all seven corners at 1.0 Vpp, at 4.5 and 5.3 GHz
at ss_hot, ss_rclo, ff_cold and ff_rchi, and down to 0.8 Vpp at ss_rclo (0.6 Vpp still fails there;
ss_hot holds at 0.6). The div2 leaf's comment had said "~800 ohm" for the 684 ohm part.

### div2's SPICE level stated sizes of an earlier cut
Found by reading: `spice/div2.spice` described 500 ohm loads, W = 3 pairs, a 10.5 kOhm
reference and VCK ~0.95 V, while the leaves held 800 ohm, 2 x 3 um and 9.2 kOhm. Cause: sizes written
in two places. Fix: the SPICE levels of div2, lo_buf, mmd and bias_gen describe function and ports
only; the reasons for sizes stand beside the devices in the xschem leaves.

### lo_buf bench: no LO at ff_cold once the mmd cell loaded CK_MMD
Symptom: `signoff sim signoff/katydid.toml lobuf --corner ff_cold` found no LO_IP crossings; CK_MMD
sat at 1.89 V and every converter at its trip point. Cause: with the running mmd on CK_MMD (TSPC
nodes with no defined DC state) the operating point failed, ngspice fell back to a transient
operating point that dropped div2's .ic, and the latches sat at IP = IN with nothing to move them.
At ss_hot the same start left runt LO pulses early in the run, which made the 10-90 % count of the
20th edge pair different and printed a rise time of -282 ps. Fix: the bench holds the mmd in reset
for 2 ns (the operating point converges and the .ic holds), and takes each edge after a VDD/2
crossing found after the start-up.

### lo_buf bench: I/Q 94.5 deg read during the start-up
Symptom: with div2 as the source, lo_iq_deg read 94.5 at ss_hot on the first edge after 6 ns; edge by
edge the I-to-Q delay fell from 97.5 to 90 deg over 10 ns. Cause: lo_buf's inputs are AC-coupled (100 fF,
51 kohm: about 5 ns), and div2's .ic started its outputs 0.2 V from their mean, which the coupling
then carried into the converters' trip. Fix: .ic about div2's mean level, the measures start at LO cycle
25 (10 ns), duty and I/Q as means over eight periods: 90.01 deg at ss_hot.

### The mmd bench could not take lo_buf's clock driver alone
Symptom: the mmd bench with `lo_buf_ckdrv` on CK stopped with "unknown subckt". Cause: signoff gives a
deck the netlists of the cells it instantiates by cell name; a leaf of another cell is not one. Fix:
the bench instantiates the whole lo_buf cell, with only IN switching.

### lo_buf duty 55.3 % at ss, -40 C (crossing corner; closed by the redesign)
Symptom: `signoff sim signoff/crossings.toml lobuf --corner ss_cold`: LO_IP duty 55.30 % (48.3..52.1 %
at the other six corners). Cause: the converter's output is at 51.8 % there; the driver's first stage
(svt n 3 / p 7.5) switches off the converter's level and adds the rest. Node by node at ss_cold (a debug
copy of the run deck): the converter's output at 51.8 %, the driver's first stage's output at 59.9 %
(complement), the LO at 55.3 %; at tt, ss_hot and ff_cold the first stage adds 2.2 points and the last
takes back 1..2.4. Tried on copies of the run decks at tt, ss_hot, ff_cold and ss_cold: an lvt n 1.8 /
p 7.5 first stage (the converter's devices and ratio): 41.6..46.5 %; p 10 in the first stage: 45.3..49.7 %
(tt 46.5); p 10 first and p 32 last: 47.7..54.6 %. None kept; no row binds duty. The redesigned lo_buf (pre-amplifier, two-stage
converter, one-stage driver) reads 49.19 % there (`signoff sim signoff/crossings.toml lobuf --corner ss_cold`).

### lo_buf set the I/Q error under mismatch, and carried div2's twice
Symptom: iq bench, 30 samples at tt (schematic div2): I/Q error at the mixer up to 9.13 deg, 7 of 30 above
2.0, signed sigma 2.57 against div2's 0.53. Cause: two things. The minimum-size converters (lvt 0.6 / p 2.5,
L 0.15) each added 0.9..1.25 deg of sigma (delay spread as 1/sqrt(WL)); and each single-ended AC-coupled
converter, band-limited on div2's CML waveform, turned the unequal edge shapes that div2's mismatch gives I
and Q into delay: fed div2's recorded outputs without mismatch, lo_buf carried 1.3..1.9 times div2's own
crossing error to the mixer (an ideal comparator carries 1.0). Larger converters alone stopped at 1.3 deg.
Fix: a resistor-loaded limiting lvt pair on each of div2's pairs (one decision on IP - IN, 1.2..1.3 times),
converters 8x in two stages, one driver stage; the dummy converters and the CK converter gone (CK_MMD from the
LO_IN converter, clock-driver dummies on the other three). Worst 1.80 deg, sigma 0.78 on the schematic div2;
2.45 deg, 3 of 30 above 2.0 on the extracted one (doc/attempts/iq_error_mismatch.md). Cost: 13.2 mW (10.1).

### lo_buf duty 47.7 % after the redesign
Symptom: lobuf bench, LO_IP duty 47.66 % at tt, 47.59 % at ss_hot, 46.04 % at ff_cold, rise 100 ps against
fall 76 ps. Cause: the one-stage driver (svt p 25 / n 10) now takes the lvt converter's output directly and
switches below its level. Fix: p 32: 50.61 % at tt, 51.57 % at ss_hot, 48.28 % at ff_cold, edges 83 / 77 ps.

### div2 ran free at ss_hot with latch pairs of W 4, L 0.3
Symptom: with M1..M4 at W 4 / L 0.3 (four times the area, for the I/Q spread under mismatch) the div2 bench
at ss_hot found no division ratio (`signoff sim signoff/katydid.toml div2 --corner ss_hot`), and the iq
bench at ss_hot stopped on an unsteady LO period (mean 569 ps for 410); at tt it divided and the 30-sample
worst fell to 1.80 deg. Cause: four times the pairs' gate capacitance on each output node: the latch's own
ring ran free at 1.75 GHz and no longer followed 4.78..4.98 GHz; at L 0.3 a smaller W lacks the hold
pair's gain (W 3 misses at 4.98 GHz, W 2 decays to IP = IN). Fix: W 3.4, L 0.25 (same W/L, 2.8 times the
area): ratio 2 at both fin at ss_hot, differential output 0.70 / 0.63 Vpp at 4.78 / 4.98 GHz (0.95 / 0.93
before); div2's own sigma 0.56 deg in place of 0.43 (doc/attempts/iq_error_mismatch.md, attempt 3). That
fix was then taken back out as well: with it the 30-sample signed sigma rose (1.04 against 0.94) and the swing
fell by a third at ss_hot; the product keeps W 2 x 3 at L 0.15.

### More W at L 0.15 made div2's I/Q spread worse
Symptom (debug, copies of the iq bench's 30 tt decks): latch pairs of W 4 / L 0.15 (twice the area, twice
the W/L) gave div2 sigma 0.72 deg against 0.56 for 3.4 / 0.25 and 0.66 for the first cut's 2 / 0.15.
Cause: not found in the time given; the spread followed L more than the area (3 / 0.225, 2.25 times the
area, gave 0.60; 4 / 0.3, 4 times, 0.44). Fix: none kept; the product keeps the first cut's 2 / 0.15 (attempt 3 not kept).

## PFD, pump, filter, bias

### Window comparator stuck, nfet cascode shorted
Symptom: TUNE_HI high and TUNE_LO low at every CPOUT; NCAS equal to NB. Cause: ngspice names are
case-insensitive: the comparator tails `tl`/`th` were the divider taps `TL`/`TH`, and the inner node `nb`
of the bias leaf was `NB`. Fix: distinct inner names (`l_tail`, `h_tail`, `n_b`, ...).

### DN 7 % above UP
Symptom: I_dn 105.4 uA against I_up 98.1 uA at 0.9 V. Cause: the nfet reference's self-biased cascode
resistor (28.8 kohm, NCAS = NB + 0.41 V) left the reference cascode in triode and its source at 83 mV, while
the pump's DN sources sat at a larger VDS. Fix: 16 kohm (NCAS = NB + 0.23 V): 0.66 % worst over the window.

### Pump bench 9.6 min
Symptom: the first cpump bench (13 pump copies, 141-point sweep) took 9.6 min. Cause: subcircuit expansion of
13 copies alone took 39 s, and every sweep point solved all of them. Fix: 5 copies, ICP by `alter`, 61-point
sweeps, codes 1..6 as operating points: 2.0 min.

### DN 5 % under UP at the window's ends at ss_hot, code 7
Symptom: with ICP extended to 70..210 uA in 10 uA units at the first cut's current density, the cpump bench
at ss_hot (`signoff sim signoff/katydid.toml cpump --corner ss_hot`, window 2/9..7/9 of 1.71 V) printed
mismatch_pct_max 5.60: at code 7 DN read 198.3 uA at 0.38 V and UP 199.5 uA at 1.33 V (209.6 at mid
window); code 0 read 1.90 %. Cause: at 1.71 V the window's ends leave 0.38 V for the leg switch, source,
cascode and steering switch in series, and the steering switches (nfet W 3, pfet W 8) dropped about 50 mV
at 210 uA on top of sources at VOV 0.15 V. Fix: sources and cascodes 1.5 times wider (VOV about 0.12 V,
the reference, amplifier and comparator tails scaled with them), steering switches twice as wide:
mismatch_pct_max 0.34 / 1.05 / 0.21 % at tt / ss_hot / ff_cold.

### Icp follows bias_gen by -18 / +24 % over the corners
Symptom: the pump table could not hold Icp x Kvco,I within +-15 % at every corner for one band code. The bias
bench (`signoff sim signoff/katydid.toml bias --corner X`, loaded by the pump cell) gives ibias_ua 10.12 /
8.27 / 12.58 at tt / ss_hot / ff_cold, so every pump code moves by -18 / +24 %. Cause: bias_gen is a (VDD - VGS)/R reference on
res_high_po: VDD low, R high and VGS high all lower it at ss_hot, and the reverse at ff_cold. The filter's R2
is res_high_po too (20.46 / 15.45 kohm at ss_hot / ff_cold against 18.00), so Icp x R2, which sets the
loop's crossover with Kvco, moves only -7 / +7 %. Fix (commit f9fdba1): bias_gen is a beta multiplier with a
start-up (xschem/bias_gen/bias_gen_ref.sch), whose current goes as 1/(un R^2): 10.362 / 10.957 / 9.242 uA,
2.5 % over the supply; the table re-chosen on it holds Icp x Kvco,I within -12.1..+12.9 % at the three
corners (doc/notes/pump.md). Icp x R2 now moves +20 / -23 %, and the phase margin at ss_hot falls to
55.1..56.9 deg (58.0..58.8 before).

### The first beta multiplier barely moved with the corner
Symptom: the beta multiplier as first sized in a deck of the core alone (nfet W 1 / L 4 diode, a single
W 4 / L 4 device as the K = 4 side, res_high_po 38 um) read 1.067 / 0.896 times tt's current at ss_hot / ff_cold, which leaves the
table at -12.1..+10.0 %; as a leaf (the K side drawn as four W 1 units) the bias bench read 8.72 / 8.91 /
8.14 uA at tt / ss_hot / ff_cold (that leaf on 3026f08, not committed): 1.02 / 0.93 times, which
leaves the table at -13.8..+12.8 %. Cause: the single W 4 device sits in another width bin of the kit's model
from the W 1 diode, with its own VT and mobility, and that offset, not the 1/(un R^2) law, gave that
deck its slope; with matched units the pair ran at about 0.35 V of overdrive, where the current still goes
partly as a weak-inversion VT ln(K)/R, which R's corner cancels. Fix: units of one size on both sides
(M2 is four M1), W/L 1/8 (L 8) for about 0.45 V of overdrive at 2.6 uA, RB 72 um, and four pfet units out:
1.057 / 0.892. More overdrive raised ss_hot further but dropped ff_cold below 0.87 and, above about 0.5 V,
took M2 and M4 out of saturation at 1.71 V (the supply change rose to 4..11 %).

### The output mirror lost 5 % at the pump's 0.25 V node
Symptom: with the output pair at W 8 / L 2 (the first reference's W 2 / L 2 had given 0.938 at ss_cold), the
current at the pump's IBIAS node at ss_cold (0.25 V) was 0.951 of that at 0.7 V (the core's deck).
Cause: the drain at 0.25 V against the diode's 0.69 V: drain-induced lowering of VT in an L 2 device, and
Vdsat near 0.15 V. Fix: W 16 / L 8 (0.1 V over VT): out_ratio 0.977 at ss_cold, 0.983..0.986 at the three
corners.

### The pump's TUNE_HI never rose at ss, -40 C, 1.71 V (crossing corner)
Symptom: `signoff sim signoff/crossings.toml cpump --corner ss_cold` stopped on `the measure vt_hi found
nothing`: TUNE_HI stayed low over the whole sweep (CPOUT 0.3..1.5 V). Cause: the TUNE_HI comparator's
nfet pair (threshold tap 1.31 V there) had svt pfet loads, which need 1.26 V of |VGS| for their 7 uA
at ss, -40 C (own debug deck on a copy of the run deck): the diode node ha sat at 0.45 V, 10 mV above the
tail, MHA ran in triode and the mirror never carried more than MHB, so ho1 stayed under 0.5 V and the
squaring inverter never switched. Two smaller errors showed once it switched: the divider's supply switch
(W 2) dropped 16..26 mV over the seven corners and put the taps 4..6 and 13..20 mV low, and the
inverter on ho1 tripped with ho1 far from ha, 5..12 mV below the tap. Fix (xschem/cpump/cpump_win.sch): lvt load diode and mirror (0.76 V of
|VGS| there, ha 0.83 V with CPOUT at 1.5 V), a second stage that copies the load (lvt 4/0.5 on ho1, half the tail's
current from NB) in place of the first inverter, so the trip is where the pair balances, and the switch at
W 10 (4 mV). The thresholds are now within 3 mV of 2/9 and 7/9 VDD at all seven corners (debug deck,
5 mV steps); the cpump bench prints 0.369 / 1.331 V at ss_cold, and the row window_hi_trips_crossings of
signoff/crossings.toml holds it. Cost: 10.7 uA more idle supply at tt (the second stage; 169.7 to 180.4 uA), and the
pump's CPOUT capacitance (idle, EN = 1) moves by +1.1 fF at most (0.4 V, tt) and falls by up to 11 fF near
the window's top (doc/notes/pump.md).

## Logic: the MASH

### Mean of y over 2^16 cycles misses 1e-5
- Symptom: first bench run, 2^16 cycles: frac 0.80 gave mean error 1.8e-5, full scale 1.6e-5.
- Cause: over K cycles, sum(y) - K frac/2^20 = c2(K) - acc1(K-1)/2^20 + (dither count)/2^20, anywhere in
  (-1, 1 + K/2^21]: a window mean is exact only to about 1/K, 1.5e-5 at K = 2^16. The first window also
  skipped the first y that carries frac (latency taken as 2 cycles, it is 1).
- Fix: window from the second edge after reset (the first y that carries frac). The mean16 case,
  the mean over the first 2^16 cycles of that window, then holds 1e-5 for all eight fracs (largest
  8.6e-6 at frac 434343, `make -s rtl-tests`); it stays in the bench and gates. A 2^17-cycle mean is
  checked as well (largest 4.8e-6).

### Co-simulated sequence differed from the RTL's
- Symptom: `make cosim-check` first run: same sum over 300 cycles, but the order differed
  (RTL 0 2 0 2 0, co-simulation 0 0 2 2 0).
- Cause: the adc_bridge outputs X while its input is between in_low and in_high; Verilog takes both
  0 -> x and x -> 1 as rising edges, so every clock edge clocked the modulator twice (Icarus displays at
  2026 ps and 2036 ps for the 2 ns edge).
- Fix: the wrapper takes an input as 1 only when it is a clean 1 (`=== 1'b1`); the sequence then equals
  the RTL bench's over all 300 cycles.

### A check deck passed with a failed measure
- Symptom: the delay measure on `v(clk)` failed (the vector was not in the linearized plot), and the deck
  still printed its pass line: an `if` on a missing vector is false.
- Cause: `linearize` kept only p3..p0; a failed meas makes no vector.
- Fix: `v(clk)` linearized too, and tclk, tp1 set before the measures so that a failed one gives a
  negative delay, which fails the deck (checked: `rise=999` ends the deck with exit 1).

## Logic: katydid_ctrl and its bench

### Every reset check failed with every output known
- Symptom: the first whole run of `tb/ctrl_tb.sv` printed "an output is X or Z in reset" at each reset,
  while the outputs it printed beside it had no X or Z.
- Cause: Icarus 13's `$isunknown` of a concatenation returns 1 for known values (a three-signal test
  printed 1 for `{4'b1000, 1'b0, 8'h00}`).
- Fix: the bench tests the reduction XOR, `(^{...}) !== 1'bx`, which is X when any bit is X or Z.

### Outputs X 2 ns into the power-on reset
- Symptom: with the first check fixed, the outputs were X at 3 ns with rst_n low from time zero.
- Cause: a variable declared low at time zero makes no negative edge, so the asynchronous resets waited for
  the first REF edge at 5 ns (the same trap as the MASH wrapper's, above).
- Fix: the bench's rst_n starts high and falls at 1 ns, as a power-on reset does; ctrl_cosim does the same.

### The bench ran to its 10 and 15 min time-outs
- Symptom: after the push cases the first two runs printed nothing more until `timeout` stopped them.
- Cause: `wait (band_at_cal.size() >= 2)`: Icarus schedules no event on a queue's size, so the wait
  never woke (every case before it ran in under 4 s).
- Fix: the bench polls the size on REF edges.

### Icarus stopped on an assertion
- Symptom: `make -s rtl-tests` ended with "elaborate.cc:4342: failed assertion" and no bench.
- Cause: a bench task with a queue as its output argument (`output int seq [$]`).
- Fix: the task fills a queue of the bench module instead.

### A push case that the race decided the other way
- Symptom: push_up, first chosen as channel 23 transmit with 8 times the fitted push: the search chose band
  8, not 9, and no verify race failed (`make -s rtl-tests`).
- Cause: band 9 at the search's code sat 1.2 MHz (at the VCO) below the race's threshold; the race resolves
  about one I period over 2.56 us, 0.02 % or 1 MHz, and the MASH's wander decided it.
- Fix: each race's margin computed from the model's equation; the cases became channel 24 receive and
  channel 14 transmit with 16 times the push, every race decided by 5 MHz or more.

### VTUNE left the window for 0.3 us at every close
- Symptom: the first plot of the bench's cold start (`make rtl-plot`, channel 26 transmit) showed VTUNE
  going from the 0.9 V park to 1.55 V within 0.1 us of the close, then settling at 1.0 V; the PFD's UP
  pulses were 4..6 ns wide in every cycle after it.
- Cause: while parked, the PFD's UP stays high (REF sets it, no FDIV edge clears it). The divider's first
  FDIV edge, MMD_LAT I periods (about 6 ns) after a release on a rising REF edge, cleared that UP, and
  every later FDIV edge paired with the REF edge 6 ns before it: a 6 ns phase error at the start.
- Fix: the closed loop's release comes on the falling REF edge (a negative-edge flop), and VT_HOLD falls on
  the next rising edge: the first FDIV edge comes about 1 ns after it. VTUNE now moves 0.9 -> 1.03 V and
  settles at 1.01 V; the close to LOCK went from 1.75 to 1.53 us. Races keep the rising edge, where their
  latency term counts from.

### Two LOs locked one band below the nearest
- Symptom: the first all_los run (32 cold starts, `make -s rtl-tests`): channel 15 transmit locked in band 6,
  channel 23 transmit in band 8, each one below the model's nearest band; both true locks, VTUNE 1.08 and
  1.11 V, inside the window.
- Cause: both targets sit at a near tie. Channel 15 transmit (4.850 GHz) is 20.5 MHz from band 6 and 18.4 MHz
  from band 7 at their own codes, and band 7 at the search's code was 0.3 MHz under the race's threshold;
  channel 23 transmit, 1.2 MHz. The race resolves about 1.2 MHz at the VCO (the MASH's +-1 I period and the
  divider's 14..15 I-period release over 2.56 us).
- Fix: none in the logic (either band locks inside the window; 512-edge races would halve the resolution
  at 6 us more of the budget). The bench's band check accepts a band whose distance is within 3 MHz of the
  nearest's and names the LOs that took the other band of a tie (after the pump table changed, channel 15
  transmit alone).

### The race's threshold was biased by the divider's release latency
- Found by reading the mmd's figures (latency 14.74 CK at tt), not by a failing run: the first FDIV edge
  comes 15 I periods after MMD_RSTN rises, not a whole modulus, so the 256th FDIV edge comes at 15 + 255 N
  I periods. Racing the MASH at N + offset would put the threshold 0.16 % (7.8 MHz at the VCO) low.
- Fix: the race word is N_t + (N_t - 15) / 256, which makes the 256th edge fall at 256 N_t.

### The logic parked the loop with the pump switched off
- Symptom: the model bench's first cold start through ctrl_cosim (recorded under 'Behavioural loop model'):
  VTUNE stayed at 0 V through both calibrations and the band search, then railed; BAND_ERR, no LOCK.
- Cause: the sequencer parked with VT_HOLD = 1 and CP_EN = 0, but the cpump cell parks only while its EN
  (driven by CP_EN) is high, and its window comparator reads 0 while EN is low. The logic bench's own model
  parked on VT_HOLD alone, so it could not show it.
- Fix: CP_EN = 1 whenever EN = 1, from BIAS on; VT_HOLD alone parks (the cell turns its legs off). The
  bench's model follows the cell: park only with CP_EN and VT_HOLD, TUNE_LO = TUNE_HI = 0 with CP_EN = 0.

### Tool warnings on the first compile
- Symptom: Icarus printed "sorry: constant selects in always_* processes are not fully supported" for the
  register block, and slang (in Yosys) "asynchronous load value missing" for a variable declared inside
  the sequencer's always_ff.
- Fix: the write checks read named slices of the write data, and the trial's outcome and the band after a
  search race are continuous assignments; both tools are silent since.

### LOCK raised while the loop still pulled in (model bench, ss_hot)
- Symptom: the model bench at ss_hot (`signoff sim signoff/katydid.toml model --corner ss_hot`, resized VCO)
  locked 31 of 32 LOs truly; channel 22 transmit raised LOCK 128 REF cycles after its close with
  |REF - DIV| up to 1.048 ns in the ten cycles before it (0.265 ns 2 us later): a false lock by the
  specification's 1 ns.
- Cause: the lock detector's window (a miss needs UP or DN still high at REF_DLY or FDIV_DLY, about 1.2 ns
  either side) is wider than a true lock's 1 ns, and it counted from the close, while the loop was still
  pulling in from the parked VTUNE.
- Fix: the detector starts T_LSETTLE = 400 REF cycles (4 us) after the close, so its 128 clean cycles are
  counted on the settled loop; every LOCK comes 4 us later (cold start 29.32 us at channel 11 receive,
  `make -s rtl-tests`), inside the 51 us budget. The window itself stays: a narrower one would count the
  MASH's +-0.4 ns wander and the PFD's pulses as misses.

### A phase jump in lock stepped the band (rtl bench, the resized VCO's pump table)
- Symptom: with the pump table of the resized VCO in the registers (`make -s rtl-tests`), late_5ns relocked in
  6.30 us instead of searching again: its LOL came with TUNE_HI set, so BAND stepped up; the next case (rail)
  then stepped from band 10 to 11, which cannot reach channel 26 transmit, and ended in BAND_ERR.
- Cause: in lock the sequencer read the window comparator in the single cycle LOL rose; the larger Icp of
  the new table (code 3 on band 9) let the pump pulses after a 5 ns phase jump flag the window for a cycle.
- Fix: in lock, LOL steps BAND toward a rail only when TUNE_LO or TUNE_HI has stood T_RAIL_LOL = 8 REF
  cycles; a held rail (case rail, rail_lo) still steps, a phase jump searches again (`failures = 0`).

### The search kept the band below the nearest in 2 to 3 LOs a corner
- Symptom: the model bench at d31f681 (the printed band choice against the fitted tank at each LO's
  calibrated code): 32 of 32 LOs in the nearest band at tt, 29 at ss_hot and 30 at ff_cold; the others
  locked 56..97 mV further from the centre than the band above would (ss_hot channel 23 receive: band 14 at
  1.138 V against band 15 at 0.669 V, centre 0.855 V).
- Cause: the search decided at the middle band's code, and CAL 1 then moved the band (at ss_hot the
  channels' bands calibrate 5..9 codes lower, about 3 MHz a code); the two verify races at N +- a fixed
  half mean step caught only a band more than half a mean step off, and the steps run 36..53 MHz.
- Fix: the pick at the calibrated code (rtl/ctrl_seq.sv: a sign race for the pair around the channel, a
  5-bit SAR of the lower band's distance, a race of the upper band at N + r m - PARK_C); the search keeps
  its offset only to choose the band CAL 1 runs in. Lock time 29.32 -> 42.88 us.

### Every race read fast up to 1.6 MHz early
- Symptom: the first pick in the logic bench took the lower band of a 17..29 mV tie in three LOs of
  all_los (channels 15, 19, 23 transmit); a trace of channel 19 transmit showed a fine race reading fast
  with the band 0.72 MHz below its threshold, and the upper band's race fast 1.25 MHz below it.
- Cause: the MASH's first two cycles carry no fraction (the first runs on the P of the release, the second
  on the MASH's first output, 0), so 255 cycles hold 253 fractions and the 256th FDIV edge came 2 F I
  periods early; and the first stage's remainder at the end keeps back 0..1 I period more.
- Fix: the race word's fraction raised by 2 F / 256 and half an I period (rtl/katydid_ctrl.sv); all_los now
  checks each fine reading against the model's distance (within 1.13 MHz of a 1.39 MHz bound).

### The park voltage biased the pick toward the upper band
- Symptom: by hand on the model bench's fits, the pick without PARK_C took the upper band of ties up to
  16 mV at tt (channel 22 receive) and 18 mV at ff_cold; with PARK_C 164 and the logic bench's model parked
  at 0.9 V, three LOs of all_los took the lower band of a 17..29 mV tie.
- Cause: VT_HOLD parks 7..14 mV below the window centre (the cpump cell in the model bench), so every race
  sees a band about 1 MHz lower than at the centre, where the rule's distances are defined.
- Fix: PARK_C = 2.0 MHz off the upper band's threshold ((1 + r) x 1 MHz), and the logic bench's model
  parked at the tt cell's 0.8904 V behind 7.3 kohm instead of an ideal 0.9 V.

### The pick's word and a larger core missed setup in the flow
- Symptom: `make -s flow` at 31f8348: setup slack -2.36 ns (REF, u_regs.chan[0] through chan_word and three
  adds to div_word[16]); at e509343, with the word registered, -0.06 ns (dn -> u_ld.s_ud, REF_DLY) and
  -0.01 ns (dn -> u_ld.g_f, FDIV_DLY), paths the pick does not touch, at 0.15 and 0.20 ns before it.
- Cause: the race word's two new terms lengthened a path that had 0.40 ns; then the core grew 12 %
  (synthesis area 25109 -> 28084 um2 at 40 % utilisation), and the input pins' 1.5 ns apertures got a
  placement buffer each on top of the OR and the enable mux in front of the sample flops.
- Fix: the race word in two register stages ahead of div_word (e509343; the word settles three REF edges
  after a decision, T_RESETTLE is four); UP, DN and FDIV_DLY's DN each straight to a sample flop, the OR
  and the count's enable after them (b6b9228).

## Logic: the I/Q monitor

### No register address was free for the monitor
- Symptom: the register map had to take an IQ start and four status fields (an 8-bit reading among them),
  and all 16 addresses of the 4-bit bus were in use (ICP_TAB alone holds 8).
- Cause: the bus address was sized for the first map.
- Fix: `bus_addr[4:0]`; IQ at 16 (start, DONE, VALID, FLAG, EN) and IQ_READ at 17; 18..31 read 0 and
  refuse writes. The model bench's wrapper keeps its vectors (the bus is inside it).

### The check deck read 0 with VALID 1
- Symptom: the first `benches/cosim/iqmon_cosim_check.sp` run (Q 5.2 degrees late) read D = 0, VALID 1,
  FLAG 0.
- Cause: the deck's comparator flip-flop (d_dff) had its set and reset on a d_pullup; both are active high,
  so it never took CMP and every SAR code came out the same.
- Fix: set and reset on a d_pulldown: D = 42 as computed (T 42, 42, 21, 21).

### The check deck's result line printed lists
- Symptom: `echo "... valid $&valid ..."` printed "valid 0 0 1 1" in place of one value, and the deck's
  checks failed on a run whose levels were right.
- Cause: valid, flag, done and en are also digital node names of the deck; `$&` expanded a list for them
  rather than the scalar the control section made.
- Fix: the control section's vectors are o_valid, o_flag, o_done, o_en.

### The monitor bench's pass words printed empty
- Symptom: the first `tb/iq_mon_tb.sv` run printed its case lines with nothing after the colon.
- Cause: Icarus 13 returns an empty string from `return c ? a : b` of two strings (ctrl_tb's note on
  string ternaries).
- Fix: `if (c) return a; return b;`, as in `tb/ctrl_tb.sv`.

## Logic: the flow (OpenROAD on sky130hd)

Figures from `flow/flow.sh` runs (`make flow`), at the slow library (ss, 100 C, 1.60 V) unless named; the
notes are `doc/notes/flow.md`.

### The MASH's adds missed FDIV's 8.5 ns by 9 ns
- Symptom: the first flow run's synthesised netlist took 14.1 ns from div_word[0] to u_mash.c1_q, 20 full
  adders in a row (OpenSTA on 1_2_yosys.v before placement).
- Cause: the platform's ADDER_MAP_FILE maps every add to sky130_fd_sc_hd__fa_1 cells, a ripple of 0.9 ns a
  bit at the slow library.
- Fix: `ADDER_MAP_FILE :=` in flow/config.mk; ABC maps the adds itself (FDIV -7.6 -> -3.8 ns after the tree).

### ABC folded every faster add back into a ripple
- Symptom: with ABC mapping the adds, the stage-1 add still ran acc1[0] -> acc1[12] through twelve maj3
  cells (9.75 ns, slack -1.22 ns routed); a 10/10 carry select written in mash2 came out the same.
- Cause: Yosys' opt_share merged each block's two adds (carry in 0 and 1) behind the select multiplexer into
  one add with a multiplexed carry; written as AND-OR, ABC collapsed the selects back into the same ripple
  (its speed script maps at the typical library, and gave the same netlist with ABC_CLOCK_PERIOD_IN_PS at
  3500 as at the SDC's 10 ns).
- Fix: the 20-bit adds as four 5-bit blocks, mash_add5 (both sums), kept a module of its own through
  synthesis (`(* keep_hierarchy *)`); the selects are in mash2. The same function (Yosys equiv_induct
  against the earlier mash2); routed, the worst FDIV path has 1.90 ns of slack.

### The monitor's CMP ran through the reading's adder
- Symptom: iq_cmp -> u_iq.acc[7] at -4.0 ns before placement and -1.3 ns after the tree: CMP, ready 1.5 ns
  after REF's falling edge and read on the next rising edge, has half a cycle.
- Cause: acc <= acc + (+-c_new) with c_new = CMP ? tap : code put CMP ahead of an 8-bit add and negate.
- Fix: both sums (acc +- tap, acc +- code) from registers, CMP picks one by AND-OR (a multiplexer let
  opt_share merge the two adds behind CMP again: -0.33 ns routed). Equivalent to the earlier iq_mon (Yosys
  equiv_induct), `make -s rtl-tests` failures = 0.

### REF -> FDIV paths were judged against 0.5 ns
- Symptom: div_word -> u_mash (the word, crossing 2) and MMD_RSTN -> the FDIV flops' resets (2a) failed by
  up to 10 ns.
- Cause: as unrelated clocks of 10 and 8.5 ns, STA takes the closest edges of the 170 ns pattern, 0.5 ns
  apart; both paths are quasi-static, not synchronised.
- Fix: a maximum delay from the REF edge, each from the release scheme (flow/katydid.sdc): 10 ns for the
  word (it loads at most 11 ns before the first FDIV edge), 5 ns for the resets (6.0 ns to the first FDIV
  edge). No false path.

### s_ud's reset release met REF_DLY 1.5 ns later
- Symptom: u_rst.q -> u_ld.s_ud/RESET_B recovery at -0.57 ns after the tree.
- Cause: the REF-domain reset reaches s_ud through its buffer tree and REF's clock tree in about 2.4 ns;
  REF_DLY's edge comes 1.5 ns after REF's.
- Fix: timed to the second REF_DLY edge (multicycle 2, hold 1): a first edge that finds s_ud still reset or
  takes UP | DN is resolved by the REF flop behind it, and lock_det's window stays cleared while its enable
  is low, from reset until the first close.

### The flow ran 11.3 min, over its 10
- Symptom: the first whole run took 676 s in the flow and 11.3 min in all.
- Cause: with the setup paths failing, global routing's repair and the detailed router's five iterations
  (3.4 min) and a second pin access after an antenna repair (1.2 min) added up.
- Fix: with the paths above met, the run took 548 s (9.1 min in all, the machine's load average 11..15).
  Close to the budget; see `doc/notes/flow.md`.

### The bench's reasons went missing
- Symptom: a flow run whose report had no `worst slack min` line printed nothing after its wall time and
  exited 1 with no reason.
- Cause: the reading functions called `die` inside `$( )`, so its line went into the variable.
- Fix: every reason is printed by the function that stops (`flow/flow.sh`); the hold slack is read from the
  final report's metrics (6_report.json), which has it, and the setup slack checked against 6_finish.rpt.

### The monitor's taps miss a quarter period
Symptom: `make -s flow` at d87cc36: setup -0.68 ns on u_iq.tapa[5] -> iq_tapa[5] at the slow library (all
twelve TAP outputs miss, -0.36 ns at best). Cause: the interface launches TAP on CLK's rising edge and gives
the DACs a quarter period before the decision on the falling edge, leaving the logic 1.6 ns (1.5 with the
uncertainty); its launch takes 2.18 ns (0.8 ns of port and clock tree, 1.13 ns of a set-type flop, 0.25 ns of
output buffer). Fix: none in the logic (the path is a flop straight to the port); the budget is the
interface's: the DACs' 2 kohm into 10 fF settles in about 0.1 ns, and a DAC budget of 0.5 ns gives +0.42 ns on
the same routed design (OpenSTA what-if). Open with the block's owner.

## Behavioural loop model

- **Edge offsets read as exact multiples of 80 ps.** `meas` in a control section stores its result rounded
  to 7 significant digits: absolute edge times near 16 us came back on a 10 ps grid. Fix: each offset is one
  `meas ... trig v(refa) ... targ v(fdiva)` (the difference itself, full precision).
- **Extra `name = value` lines.** Every `meas` prints its result in that form, and the deck's title
  "(N = 24.80)" was echoed as "Circuit: ... (n = 24.80)". Fix: each `meas` is redirected (`> /dev/null`) and
  only the figures are printed with `print`; the title says "N 24.80".
- **d_osc warned "frequency 0 is not positive" at DC.** On the first DC pass V(fi) is 0. Fix: the control
  table is 1 Hz at 0 V, 1 MHz at 1 mV, 10 GHz at 10 V (the exact 1 GHz/V line above 1 mV).
- **9 s for 2 us of loop.** `tran 10p` makes 10 ps the maximum step (ngspice takes TMAX = TSTEP). The
  edges do not need it (d_osc places them from its phase; the events set the timepoints), so the deck uses
  `.tran 1n tstop 0 0.5n`: 16 us in 2.3 s of user CPU, VTUNE within 50 uV of the 0.05 ns-step run at 2 us.
- **`limit()` in the pump's B source.** The first compliance clamp used `limit(x, 0, 1)`; the pump then
  pushed VTUNE to 2.25 V with the example values (not locked). ngspice's B source has no `limit`; the clamp
  is `min(max(x, 0), 1)`.
- **Copies of the template in build/model/ found no .osdi.** `pre_osdi` resolves a relative path from the
  netlist's folder. Fix: the make rules that copy the deck (step and plot runs) rewrite the path.
- **MASH reset left to a race.** The first divider model released the MASH's rst_n on `negedge fdiv`,
  and fdiv's own x -> 0 at time 0 is such an edge, racing the initial block. Fix: rst_n is released by the
  counter on the 12th I edge, half an FDIV cycle before the MASH's first clock (the figures above are
  from that version).
- **Stand-in MASH.** `rtl/mash2.sv` was not in the tree at the start; a stand-in with the same interface
  (no dither) ran the first locks (mean N measured 24.800002 over 10^5 cycles in Icarus). `rtl/mash2.sv`
  was committed during the work and mk/model.mk uses it; the stand-in is not kept.
- **Two Icarus images in one deck.** The first cold-start deck ran the logic and the divider as two
  d_cosim instances (`ivlng`); the second stopped with "This VVP simulation has already run and can not be
  reused" (checked with two small counters). Fix: one image, `model/loop_cosim.sv`, holds the logic's
  wrapper and the divider model, which takes P and the reset from the logic inside Icarus.
- **Time reversals in the Icarus shim.** The first 32-LO run (model bench at tt, stand-in sequencer)
  stopped on "Error: time reversal (1.7757977e-05->1.775777256e-05) in Icarus Shim VPI": three a run while
  the loop pulled in. ngspice rejected an analog step after d_cosim had advanced; the shim then applies the
  next inputs up to 0.2 ns late. A max step of 0.25 ns or reltol 1e-3 removed them (trtol 20, t_cp 100 ps,
  gear did not); the lock time, band and VTUNE at lock were the same in all six runs. Fix: reltol 1e-3 in
  `model/coldstart.sp` (its analog part is the filter and continuous-time Verilog-A). With the logic, one
  or two reversals remained in each run, all where the loop closes (8 and 94 ps at 24.16 us in every
  channel 16..24 run at tt); a 0.25 ns maximum step removed them at 30 % more run time. The bench counts
  and reports them and fails a run past 0.25 ns (a quarter of the 1 ns lock criterion).
- **A 100 ns tank run stopped at 31.7 ns, and the check let it pass.** Checking whether the model
  bench's 10 ns tank runs see a settled frequency (band 8, AMP 26): ngspice gave "Timestep too small ...
  xbank.xmsn1 ... dbody" at 31.7 ns and "tran simulation(s) aborted"; the run's log check looked for
  "simulation aborted" only. Fix: the check matches both; the bench keeps 10 ns runs. From a 30 ns run: f over
  5..9 ns 4.94043 GHz, over 25..29 ns 4.93895 GHz (-0.03 %, the varactor gates' slow settle).
- **The swing is not proportional to the code.** Band 8 at tt (DET_EN 1, VTUNE 0.9 V): 0.06, 0.35, 0.61,
  1.03, 1.36, 1.59, 1.75, 1.96 Vpp at AMP 8, 12, 16, 24, 32, 40, 48, 63: no start below about 8, then a
  saturating rise. Scaling the code from AMP_START in proportion (the loop bench's estimate) gives 30 at
  band 8, where 28 already reads 1.21 Vpp. Fix: the model's swing is vm (1 - exp(-(AMP - a0)/ac)), fitted per measured band (worst miss
  6..19 mV at tt).
- **The amplitude push is not linear in the swing.** Same runs: f within 3 MHz from 0.35 to 1.36 Vpp, then
  37 MHz lower at 1.96 Vpp. Fix: the push term is a cubic in (Vpp - 1.2 V).
- **The first cold start with the logic never locked.** Model bench at tt, channel 26 transmit, with
  rtl/katydid_ctrl.sv through tb/ctrl_cosim.sv: VTUNE stayed at 0 V through both calibrations and the band
  search (bands 8, 12, 10, 11 raced at VTUNE 0), then railed after the loop closed; BAND_ERR at 30.5 us,
  no LOCK by 110 us. Cause: the logic parks with VT_HOLD = 1 and CP_EN = 0 (rtl/ctrl_seq.sv; its bench
  model tb/pll_model.sv parks on VT_HOLD alone), while cpump parks only with its EN high (park =
  EN.VT_HOLD, spice/cpump.spice) and pll_top drives that EN from CP_EN; the model bench's pump deck reads
  7.3 kohm to 0.89 V with EN high and 4.3e-12 S with EN low. The run of the whole bench at tt with that
  logic: 8 of 32 LOs locked truly, 5 false locks (VTUNE under the window or no FDIV edge near REF), 19 no
  lock (mostly BAND_ERR). Fix: the logic now holds CP_EN high while EN is high, so VT_HOLD alone parks; the
  model follows the circuit, both park states measured.
- **FDIV lost an edge as LOCK rose.** Model bench at tt with the fixed park: 28 of 32 LOs locked truly,
  4 read "no FDIV edge within half a REF period" in the ten cycles before LOCK (channels 16 RX, 19 TX,
  21 TX, 24 RX). In channel 16 RX the divider gave a 49-period cycle from 25.4549 us, its rising edge due
  0.3 ns before LOCK's rise missing. Cause: d_cosim's output delay (the divider's 148.7 ps, from the
  dividers run) let a later output change of the same instance (LOCK) displace the pending FDIV edge; with
  a 1 ps delay the edge came. Fix: d_cosim's delay is 1 ps and a d_buffer on FDIV carries the divider's
  delay.
- **The swing fit stopped at ss_hot on the first-cut VCO.** `signoff sim ... model --corner ss_hot` before
  the VCO was resized: band 0 oscillated only at AMP 63 (0.33 Vpp; band 8 0.92 Vpp at 63), and the bench
  stopped with "swing fit: only 1 oscillating points" (it took points above 0.2 Vpp, four at least).
  Fix: the swing fit takes every point that oscillates (three at least, as many as its unknowns) and the
  tank fit every point above 0.1 Vpp; a band with fewer still stops the bench with that reason.
- **No frequency in band 0 at ss_hot.** With the resized VCO, `signoff sim ... model --corner ss_hot`
  stopped with "swing fit: only 1 oscillating points": band 0 at 4.33 GHz read its swing (0.27..0.75 V
  peak) but no frequency, since 20 cycles from the first crossing after 5.2 ns end past the 10 ns run
  below 4.35 GHz. Fix: f over 16 cycles (room down to about 3.5 GHz).
- **A false lock at ss_hot.** Model bench at ss_hot (resized VCO, logic with the CP_EN fix): 31 of 32 LOs
  locked truly; channel 22 transmit raised LOCK at 25.32 us (band 14, VTUNE 1.141 V) with |REF - DIV| up to
  1.048 ns in the ten cycles before it (0.265 ns 2 us later). Most LOCKs of the run came 128 REF cycles after
  the loop closed, while it was still pulling in: the lock detector counts a cycle clean when UP and DN are
  low at REF_DLY, 1.54 ns after REF, wider than the true-lock criterion's 1 ns. The bench counts it as a
  false lock (110 us, above the limit). Fix: the logic's lock detector now starts 4 us after a close
  (001e57b), so LOCK is not raised while the loop still pulls in; the model bench is unchanged.
- **The cold start's deck hung at 0 s with the divider at the divided rate.** The first divider model with
  its own rate outputs made d_cosim's output vector 34 wide; ngspice sat in the first time step for minutes
  (the same with the old logic padded to 34 outputs, and with the old 27 it ran). Cause: ivlng takes at most
  32 outputs. Fix: the divider's rate is one five-bit code, and the vector is 32 wide.
- **A d_osc stopped on its edge did not restart where it stopped.** The divider model first parked the
  divided-rate d_osc (rate 0) on its falling edge and restarted it at the release, for a first edge half a
  cycle on; the first FDIV edge came a whole cycle on (channel 26 transmit at tt: 11.98 ns after the release,
  not 6.0). A bare d_osc deck parked on and off its edges restarted with its rising edge at once or a whole
  cycle on, by the restart rate (d_osc keeps its next edge times and phase across a near-zero frequency). Fix:
  the d_osc never stops: held, it runs at f_I / 24; after the release the divider takes the next edge,
  counts the whole I cycles since the release from the held edges' spacing, and sets the first cycle's rate
  so the first FDIV edge comes on the N0-th I edge, as in the transistor MMD.
- **A longer maximum step reversed time in the Icarus shim.** Channel 26 transmit at tt on the divided-rate
  model: a 2 ns or 5 ns maximum step gave 20 time reversals of up to 1.6 ns (the bench fails past 0.25 ns);
  1 ns gave none in that run and 0.5 ns none. `minbreak` 2 ps and 20 ps merged the logic's event times and
  moved the lock (AMP 17 and LOCK 5 us later at 20 ps). The deck keeps 0.5 ns and no `minbreak`.
- **The amperr bench's fixed codes missed the TGT 3 threshold at ff_cold.** Its first cut read TGT 3 at codes
  12, 20, 28, 40, 48 of band 8 (two decks, no search) and stopped at ff_cold with "the TGT 3 threshold is not
  bracketed" (518be4d): code 12 there already swings 1.35 Vpp. Cause: the threshold's code moves from about 11
  (ff_cold) to 19 (tt) and higher at ss_hot. Fix: the logic's search at TGT 3, as the model bench runs it,
  beside a swing deck at codes 16, 40, 48, 63 (06cf6ac: 1.204 Vpp at ff_cold, about 1.1 core-minutes a corner).

## I/Q

### I/Q error 9.1 degrees under mismatch, nearly all from lo_buf (open)
Symptom: `signoff sim signoff/katydid.toml iq --corner tt --samples 30 -j 2` (schematic div2 and lo_buf):
iq.error_deg 0.076 .. 9.13 deg, 7 of 30 samples above the 2.0 deg limit, the signed error's sigma 2.57 deg
(budget: 0.5 divider, 0.3 buffers). The same run measured at div2's CML outputs: sigma 0.53 deg, worst 1.32.
Cause, from copies of the run decks (the same seeds, `.spiceinit` with signoff's compatibility mode):
- Each LO line is one single-ended chain from one CML output: converter 0.6/2.5 um self-biased inverter,
  0.6/2.5, 1.2/5, driver 3/7.5, 10/25, all at L 0.15: about 238 degrees of the LO period (270 ps) of delay,
  45..58 degrees a stage. In sample 22 (9.13 deg; div2 alone 1.07) the crossing of every node of the four
  chains, at its own mean: both Q chains are 2.9 deg slower than both I chains in the self-biased stage and
  3.9 deg in the next; the drivers add under 0.5.
- The converters turn a difference of the latches' edges into delay: at tt without mismatch, 2 fF more on
  QP and QN (6 -> 8 fF) moves the differential crossings at div2's outputs by +0.90 deg and the LO by +1.78.
Trials (copies of the cells, widths scaled; sigma of the signed error over the 30 seeds):
  converter's first stage x4 (n 2.4, p 10): sigma 1.34, worst 4.61, 3 of 30 above 2;
  first stage x16: sigma 1.21, worst 3.75, 2 above; whole converter x4: worst 4.84 in the ten worst seeds;
  drivers x2 on top: no change (a bigger second stage slows the first one's output); a 10 x 10 um coupling
  MIM (2x the signal at the gate's share): no change. In sample 22 with the
  first stage x16 the self-biased stage is fast (33 deg) and the mismatch moves to the 0.6/2.5 second stage
  (Q 2 deg slower). First stage x16, second x4, third x2: 2.37 deg worst in the ten worst seeds, but lo_buf
  then draws 10.47 mA at tt against 5.56 (6.11 with the first stage x4): the self-biased stage sits at its
  trip point and draws class-A current, and seven converters carry it (power_locked has about 5 mW left).
  None kept.
Fix: open. The conversion must stop depending on each latch output's own swing and edge (a converter that
compares IP with IN, or a limiting CML stage per latch before the converters), with a shorter chain.
Layout note for div2: 2 fF of extra wire on one latch's outputs is 1.8 deg at the mixer.

## Layout

### Devices drawn without contacts or guard rings
Symptom: `make layout` printed "Mcon width must be at least 0.17um" for every device, and Magic's DRC of the
GDS found hundreds of poly, diffusion and li errors; the transistors in the GDS had no guard ring.
Cause: the script set `units microns` before `magic::gencell_makecell`; the kit's generators draw with box
values they take as internal units. Fix: the devices are made under `units internal`, and the script turns
to microns only after them (layout/div2.tcl).

### The top cell held one latch, under a path as its name
Symptom: the GDS's top cell was named `build/layout/div2` and held the master latch only. Cause: `save
build/layout/div2_latch.mag` renamed the cell to its path, so the later `getcell div2_latch` found no such
cell; and `getcell ... sideways` is not an orientation of getcell (its word is `h`). Fix: no saving by path
(the script writes only the GDS, from build/layout), and the slave placed with `h`.

### Metal notches beside contacts
Symptom: Magic's DRC of the drawn GDS: met2.2 (spacing 0.10 um) between the T1 strap and M2's source contact,
then met3.2 where 0.5 um contact pads overhung 0.4 um tracks, and 0.25 um between IP's contact and QP's
crossing piece. Cause: contacts wider than the wires they sit on leave notches under the spacing rule.
Fix: T1/T2 straps 0.36 um tall, tracks 0.5 um wide, QP's piece moved 0.1 um; the sign-off DRC then found no
violation (`signoff run signoff/div2.toml`).

### The loop's benches still simulated the schematic divider
Symptom: with div2's `layout` key in signoff/katydid.toml, `signoff sim signoff/katydid.toml div2 --corner tt`
still included build/cells/div2.sp (the run's cells.spice; values.csv said "configured"). Cause: the
library's `netlist = "build/cells/{cell}.sp"` applies to div2 too and is included as it is. Fix: div2's
[[cell]] sets `netlist = ""`; the bench then includes Magic's extraction ("div2, extracted by Magic").

### The drawn divider put 0.33 degrees between the LOs
Symptom: `signoff sim signoff/katydid.toml lobuf --corner tt` gave lo_iq_deg 90.337 on the first extracted
divider (65cd71c) and 89.999 with `--schematic`. Cause: in each latch the four tracks QN DN DP QP lay side by
side at 0.3 um, so every I line ran beside a Q line, in the master and the slave in different pairs, and
the nets' wires differed in length by up to 10 um (QN's track started 3.2 um further left than QP's, and the
gate and drain wires to the top track were longer). A first fix with one VSS shield between the outputs
and the inputs gave 89.417: only two of the four tracks lay beside the shield, so IN carried 2.2 fF more
than IP. Fix: the order QP QN | DN DP between three shields, so each track has one shield and one track of
its own pair beside it, each track extended until its net is as long as its pair's, and the ring's crossing
redrawn with all four wires 7.2 um (cb86c93): lo_iq_deg 90.131. A 4.9 um met2 stub on QP to match IP's
capacitance made it 90.231 and was not kept.

## Cost

### A step after one locked cycle drew less response
- Symptom: the loop bench with the 1 ns step after one locked cycle instead of ten (`signoff sim
  signoff/katydid.toml loop --corner tt`, schematic divider) printed step_error_pct 10.54 against 5.16: the
  transistors' response was 3..8 mV smaller over the first six cycles after the step, the model's the same.
- Cause: the loop's gain is lower in its first cycles after FLAG closes it (the deficit grew over the first
  four cycles after the step, then decayed). The stepped-minus-unstepped difference cancels the start-up of
  VTUNE, not a change of gain; the pump's legs and the opened CPOUT hold are the likely reason, not looked
  into further.
- Fix: the step after five locked cycles: step_error_pct 5.12, each cycle's response within 0.2 mV of the
  step after ten; both transistor runs last 16 REF cycles instead of 21.

### The vco bench's VTUNE holds could not be shortened
- Symptom: a settling deck (band 15 at ss_hot at code 22, band 0 at ff_cold at code 13; VTUNE steps of
  -0.5 and +0.75 V held 30 ns each; f over 20 cycles from 2..25 ns after each 1 ns ramp) read f 2.6..3.8
  MHz from its settled value 6 ns after a step, 1.1..1.4 MHz after 10 ns and 0.8 MHz after 12 ns.
- Cause: the varactor gates settle in about 20 ns (as "The varactor gates drifted for 100 ns" found), not
  in the 5 ns the vco bench's header had said.
- Fix: none to the bench; the holds stay at 10..12 ns (their error, up to 1.4 MHz, is under a tenth of the
  least band-edge margin, 26 MHz for bands_high at ss_hot), and the header says what was measured.

### KLU aborted a chain run at ss_hot
- Symptom: with `.options klu` in the loop's chain and closed-loop decks, `signoff sim signoff/katydid.toml
  loop --corner ss_hot` (extracted divider) stopped at band 15, AMP 24: "1467.66 out of range for cosh" in
  the varactor's source (x1.xvco.xvar.xcvp3.bcg), then "Timestep too small" at 40 fs.
- Cause: KLU's first iterate of that operating point differs from Sparse 1.3's; the same deck without the
  option ran to its end.
- Fix: the decks keep ngspice's default solver (KLU had saved 17 % on this deck at tt).

### KLU stopped the transistor run at ff_cold
- Symptom: with `.options klu` in the loop's transistor deck alone (9315d9a), the runs at tt and ss_hot
  matched Sparse 1.3's to four digits, but `signoff sim signoff/katydid.toml loop --corner ff_cold` stopped
  5.05 ns in, on the divider's release: "-3504.05 out of range for cosh" in the varactor's source
  (x1.xvco.xvar.xcvp3.bcg), then "Timestep too small" at 5e-24 s on the band switch's node.
- Cause: as in the chain run above, KLU's iterate on a fast edge differs from Sparse 1.3's and can leave the
  varactor's source outside its range; it did so where the run has its largest step (RSTN's 50 ps rise).
- Fix: the transistor deck stays on Sparse 1.3 (d492d6b); KLU had saved about a tenth of the run.

### The loop bench's unstepped transistor copy cost 10 core-minutes a corner
- Symptom: the loop bench at tt took 26.1 core-minutes (d81d4d3), 20 of them in its two transistor runs of
  16 REF cycles side by side, against a guide line of 8 a corner.
- Cause: the unstepped copy was there only to take the start-up and the MASH's pattern off the stepped
  run's VTUNE; the model, settled at its own lock, could not stand in for it, since an unmatched 0.1 ns of
  divider phase is about 12 % of the response.
- Fix: one transistor run (ten locked cycles, the step, ten more) and the model started from the
  transistors' own state at the step: the filter's three nodes, the divider's phase on an FDIV edge and the
  MASH clocked to the same place (model/mmd_model.sv: SKIP, CNT0). The model's DIV - REF after the step
  then followed the transistors' to within 7 ps at tt and ss_hot and 22 ps at ff_cold; step_error_pct 2.72 at tt against 6.14; the
  bench 18.9 core-minutes at tt (doc/notes/cost.md). The band and tuning runs moved to the spur bench's
  VCO deck, which read the same band, code, VLOCK and gain as the whole chain.

### Device bypass moved the transistor run's VCO by 20 ppm
- Symptom: with `.options bypass=1` in the loop's transistor deck (tt, the bench of 1aaff65) the run's
  device load time fell by about a fifth, but step_error_pct read 3.214 against 2.720, power_mw 16.6311
  against 16.6236 and pfd_error_ns 0.583731 against 0.583243; VTUNE's cycle means rose by 0.3 mV in the
  first locked cycles and by 1.75 mV ten cycles after the step, and in a 40 ns run FDIV's period was 20 ppm
  longer.
- Cause: bypass reuses a device's last evaluation while its terminal voltages move less than about reltol
  x V + vntol (1 mV here); near the tank's peaks the core's devices are bypassed, so the transistors' VCO
  runs 20 ppm (100 kHz) off the tuning runs that set VLOCK and the model, and the loop follows it.
- Fix: no bypass.

### The vco bench in short runs: one ngspice run a measurement cost as much as the transient
- Symptom: the first cut of the short-run vco bench (bd7edaf: 225 ngspice runs a corner, one a
  measurement) took 24.3 core-minutes at tt (`signoff sim signoff/katydid.toml vco --corner tt`, load 6),
  as much as the transient bench it replaced.
- Cause: each ngspice run spends about 1 s reading and expanding the netlist before its first step (225 s
  a corner), and the rest is simulated time: about 0.3 s a nanosecond alone, 0.4 s on the loaded machine,
  whatever the deck's length (the bridges and d_cosim of the transient bench had cost little here).
- Fix: one ngspice run a band holds all its runs ('alter' between them, each from its own operating point),
  and the search's decisions are taken in that run's control script; trials end as soon as their reading
  is settled enough (c59e6fc on).

### Repeated comparator clocks moved the calibrated code
- Symptom: with the comparator clocked every 2 ns in each trial (c59e6fc), the odd bands at tt calibrated
  one code above the transient bench (band 1: 22 against 21; Vpp at TUNE_HI up to 1.296 V against 1.257).
- Cause: at code 21 of band 1 REF - ENVS settles at +0.3 mV. Clocked once, 18 ns after the code step, the
  comparator read 1 there (the transient bench, tt, REF - ENVS +0.31 mV before the clock); clocked every
  2 ns, each decision's kick on ENVS and REF left it reading 0 up to 30 ns (a 30 ns run from the operating
  point). The logic clocks the comparator once a trial.
- Fix: one clock a trial (5703960): the run pauses 0.5 ns before each possible clock, and the clock is set
  ('alter' of its pulse) at the first where REF - ENVS is settled enough, else at the last. Every band at
  tt then calibrates at the transient bench's code (22 .. 14).

### A trial's reading at 3.7 ns took a 1 for a 0
- Symptom: with a first comparator clock at 3.7 ns, band 1's trial at code 22 (tt) read 0 with REF 52 mV
  above ENVS and ended there; the same trial read 1 at 7.7 ns (REF - ENVS -3.6 mV).
- Cause: from the operating point the swing and ENVS build up over about 5 ns after the kick; 3.7 ns is
  inside that.
- Fix: no reading before 5.7 ns; an early 0 needs REF above ENVS by more than ENVS was seen to rise after
  that time at tt (about 19 mV after 5.7 ns, 6 after 7.7, 3 after 9.7, 2 after 11.7: g0 30, 9, 4, 3 mV;
  too small at ss_hot, below).

### Early clocks bounded at tt took 0 for 1 at ss_hot
- Symptom: at 5703960 (bounds g0 30, 9, 4, 3 mV from tt, last clock 13.7 ns) ss_hot calibrated at codes
  24..47 against 22..42, Vpp up to 1.296 V, f_max 4.983 GHz against 4.990 (`signoff sim
  signoff/katydid.toml vco --corner ss_hot`); band 0's trial at 46 read 0 at 5.7 ns with REF 32 mV above
  ENVS.
- Cause: from the operating point the swing builds up slowest at ss_hot: at code 46 of band 0 REF - ENVS is
  +32 mV at 5.2 ns, -8.5 at 9.2, -15.9 at 13.2 and settles at -17.5 mV after 20 ns (a 30 ns run).
- Fix: bounds from that run (g0 55, 25, 10, 5, 3, 2 mV before 5.7 .. 15.7 ns) and a last clock at 17.7 ns
  (40f5918): every band at ss_hot calibrates at the transient bench's code (42 .. 22).

### A control-script vector named after a node
- Symptom: every trial's `meas tran h0 find v(hi) at=6.60n` failed with "out of interval".
- Cause: the control script's `let hi = -1` replaced the node voltage vector hi (the comparator output)
  in the run's plot by a one-point vector.
- Fix: the decision's vector is named ahi; no script vector shares a node's name.

### A window read after a VTUNE step missed its settled f by up to 0.7 MHz
- Symptom: a checking deck with the window's five VTUNE points in one run from the operating point (band 0,
  tt, code 22), the varactor gates' charge set right 1.3 and 2.3 ns after each 0.2 ns VTUNE ramp, read
  f 0.54 MHz above and 0.26 MHz below the value after 40 ns; the gates' second setting was 25..33 % of the
  first, of the other sign.
- Cause: a VTUNE step moves each gate by up to 87 mV through its varactor, and the gates then move on with
  the tank's common mode for about a nanosecond: the mean taken just after the step is not the one the
  charge has to right.
- Fix: each window point runs from its own operating point, where the first setting at 2.0 ns leaves under
  5 mV for the next two (2.8, 3.6 ns): f within 0.16 MHz of the value after 40 ns at TUNE_LO, the centre
  and TUNE_HI.

### The f window ended before its 21st crossing at ss_hot
- Symptom: the vco bench at ss_hot (f6d27b0) stopped on "measure tb when(WHEN): out of interval" at band 0,
  TUNE_LO (4.288 GHz): its first rising crossing came at 4.28 ns, the 21st after the window's end at 8.9 ns.
- Cause: a 4.8 ns window holds 21 rising crossings only above 4.375 GHz.
- Fix: a 5.0 ns window (f runs to 9.1 ns): 21 crossings down to 4.2 GHz.

### Stops set after a run were ignored
- Symptom: `stop when time = 2.45n` after an 8.7 ns run printed "command 'stop' would set breakpoint in the
  past, ignored!", which the bench takes for a failed deck.
- Cause: ngspice checks a new stop against the time where the last run ended.
- Fix: every stop of every run (the search's pauses and readings, the f runs' charge times) is set once,
  before the first run; each run resumes through the stops it does not use.

### A trial left paused at its end stopped the next run at its first point
- Symptom: after a trial clocked at 17.7 ns the window's run read "indexing a scalar (xvco.xvar.vb1)" and
  the next trial's reading was "out of interval" (tt, bands 0..7 deck).
- Cause: the trial's reading stop (18.65 ns) was also its end time, so the run stayed paused there and the
  next `tran` took up that pause.
- Fix: trials run 0.1 ns past their last stop.

### The charge pulses of an f run fired again in the trials
- Symptom: a band's trial margins moved by up to 0.1 mV between the one-band deck and the same deck with
  the f runs' sources reset (band 0, tt: trial 22 -2.22 against -2.13 mV).
- Cause: each gate's pulse source kept its last setting (its charge at 3.5 ns) after the start run, so every
  later run got that charge at 3.5 ns.
- Fix: the f runs set the six pulses back to zero when they end.

### The search's trials set the vco bench's floor
- Symptom: with settled f runs of 9 ns (four a band) the bench still simulated about 90 ns a band, half
  of it in the six trials.
- Cause: from the operating point REF - ENVS falls as an exponential of about 2.4 ns (a ratio of 0.66 a
  nanosecond after 5 ns: band 0 at ss_hot, code 46), from about +140 mV; a decision near the threshold
  (tt band 1 at code 21 settles at +0.1..0.3 mV) needs 17.7 ns, and presetting ENV, ENVS, REF and the tank's
  common mode at their settled values only moved that curve about 5 ns earlier (the swing's build-up and
  the common mode drag ENV down again in the first nanoseconds).
- Fix: none to the physics; the trials pause every nanosecond from 5.7 ns, take REF - ENVS just before the
  clock, read a 1 from 3.7 ns, and read a 0 also when the margin is more than 2 mV above three times its
  fall over the last nanosecond, and the check is its trial's run: 49.7 ns of trials a band at tt (eb67a46)
  against 59 and 11 for the check run (40f5918).

### A 1 ns step in the cold starts left the amp fault uncaught
- Symptom: clean-clone CI of 6250c6e exited 2; under the planted amp fault the model bench at ss_hot stopped
  with "cs_tgt7: the Icarus shim stepped back 316.3 ps (more than 0.25 ns)", so amp_error_flag gave no value.
- Cause: the cold starts' maximum step had gone from 0.5 to 1 ns (0.84 of the points, the same locks in the
  clean runs); a rejected step now takes back up to 1 ns of inputs the shim has already applied.
- Fix: 0.5 ns again (062ce29); the 0.25 ns bound stays. CI of 062ce29 caught all three planted faults.

## Monitor: iq_monitor and its selftest

Runs named here are fixed-SEL decks of the block on ideal 2.44 GHz pulses through lo_buf_drv into 171 fF
lines (Q 5 degrees late or early), each SEL alone, the block's averaged node read at the end, D/8 taken from
the four readings; tt unless named.

### A restored XOR read +5 degrees as +7.4
Symptom: with the XOR's node XB restored by two inverters (the last a tri-state into the averager), D/8 read
+7.4 / -6.3 for +-5 degrees; the restored node's own crossings gave +-6.8. Cause: the XOR of quadrature lines
is a 4.9 GHz square wave of ~100 ps pulses; every stage whose edges are not much shorter than that moves the
crossings of a narrow pulse more than those of a wide one, so each stage stretches the duty's deviation
(XB's crossings read 4.85, the first inverter's 5.4, the second's 7.9). Fix: XB is averaged as it is, through
a transmission gate that selects the reading, with no restoring stage.

### A one-sided transmission-gate XOR read 17 degrees apart between A = I and A = Q
Symptom: with A steering two gates that pass B or BB, T0 and T1 (A = I and A = Q) differed by 26 taps at tt and
34 at ss_hot, where T1 reached 92, beyond the ladder's 63. Cause: A loads gates and switches the path, B is
passed through it: their delays differ by ~15 ps. The four readings cancel it, but the readings must stay
within the ladder. Fix: eight gates, A steering B/BB and B steering A/AB onto the same node, so each input
both steers and is passed; T0 and T1 now agree within 0.05 tap on ideal lines.

### The selected XOR read 28 taps high at ss_hot through 10 kohm
Symptom: at ss_hot the averaged node sat 28 taps above XB's own average. Cause: the select gate and the XOR's
gates (a few kohm, unequal passing high and low) carried the averager's current into a 10 kohm first
resistor. Fix: 50 kohm into 57 fF, then 10 kohm into 57 fF.

### A ladder tap settled in 4 ns, not 1
Symptom: a tap step 63 -> 32 read 34.7 taps 3 ns after it and 32.6 after 10 ns (ladder alone, LO static).
Cause: the first ends, res_high_po_5p73 L 399 (148 units each), carried ~270 fF each: the charge that the
switch network and the comparator draw at a tap change moved the whole tap section, which relaxed through
the ends' 11 kohm. Fix: narrow 0p35 ends (~3 fF; 148 units over an end read 1.004, 1.021, 0.989 at tt,
ss_hot, ff_cold), units of two 5p73 in parallel, tap and octet switches of 0.5/1 um and a 2/0.3 um input
pair, so the switch network is ~15 fF: the step now reads 32.2 at 5 ns (a SAR decision 5 ns after the tap
changes is within one count).

### An averager that had not settled
Symptom: 20 ns fixed-SEL runs gave T values that 170 ns runs did not reproduce (28.5 where 41.1 had been read).
Cause: the operating point started the averager far from its level and 50 kohm x (57 + 57) fF needs ~7 ns time
constants; the short runs read the tail. Fix: figures only from the selftest bench's runs, in which the
logic waits SETTLE = 6 REF cycles after each SEL change.

### The DAC's code-32 step read 0.90 LSB
Symptom: iqm_dac with every R one 10 kohm unit read the step 31 -> 32 as 0.90 tap at tt (DC, benches/iqm_dac.sp;
0.81 with 16/6 um drivers), where the readings straddle code 32. Cause: the drivers' ~83 ohm sits in each 2R
leg, but the ladder below a node is 2R + 83/2 ohm: the legs are not alike, and ideal resistors gave the same
0.90. Fix: rungs of one unit and half a driver (L 20.21 for 20.12): 0.985 at tt, 0.971 at ss 100 C, 1.007 at
ff -40 C.

### SETTLE 2 read 1 degree as 6 counts
Symptom: with SETTLE 2 the RTL bench (tb/iq_mon_tb.sv, the behavioural block) read Q 1 degree late as 6
(8 at SETTLE 3, 4 and 6). Cause: the first reading starts from AVG at VSS when EN rises (~180 taps away), and
the averager's slow pole is ~6 ns, not 2.9 (its 50 kohm sees both 57 fF): 25 ns to the MSB's decision left
~3 taps, and the MSB of a reading at 34 was lost. Fix: SETTLE 3 (35 ns, ~1e-3 of the jump), which costs no
time: 37 cycles is the count window's end either way.


### The loop bench at ff_cold ran past its time-out with the redesigned lo_buf and the monitor in pll_top
Symptom: `signoff sim signoff/katydid.toml loop --corner ff_cold` (extracted div2, lo_buf of f77b831, iq_monitor
in pll_top) hit its 40 min time-out in the transistor runs; band 8's 11 ns chain deck took 64 s with the
monitor line and did not finish its operating point in 600 s without it (gmin and source stepping failed).
Cause: not found. Fix for that release: lo_buf back to its first cut (the loop's known-good state) and the
monitor out of the loop deck; the redesign's 2.45 deg stays recorded as an attempt on iq_error_mismatch.

### The monitor back in pll_top still costs the loop bench too much
Symptom: with the first-cut lo_buf the monitor's xmon line and wire loads put back into pll_top let the loop
bench at ff_cold finish (pfd_error 0.566 ns, 19.573 mW, step 6.909 %: met), but it took 26.6 min and 44.7
core-minutes alone (doc/notes/cost.md). Cause: its 354 transistors sit in every chain, tuning and transistor
deck of the loop bench. Fix: none kept; the monitor stays out of the loop deck (signoff/pending, iq_monitor).

### The monitor's benches cost a sign-off run several core-hours
Symptom: a selftest case took about 6.5 core-minutes at 440 ns, a monitor sample about 18 with div2 and lo_buf.
Cause (doc/attempts/monitor_cost.md): a measurement is 37 REF cycles of the block at LO resolution; the count
chains double each iteration's cost and any XSPICE element in the deck adds half again as many time points.
Fix: the selftest reads at 435 ns instead of 545; the benches stay out of the run (signoff/pending).

### The fast monitor's averager read +5 degrees as +6.1 through 5 kohm (gain 1.16)
Symptom: the first four-averager block (R1 5 kohm into 240 fF, R2 20 kohm into 60 fF, XOR gates n 2 / p 6 um)
read Q 5 degrees late as +6.14 and early as -5.47 (gain 1.16 degrees a degree) at tt, every XOR reading 15 taps
low (benches/iqm_open.sp at tt on 78656ea; the same in a deck of the XOR paths alone). Cause: the XOR node
is driven through ~1 kohm of gates and the line, nonlinear and unequal high and low, and 5 kohm drew
+-180 uA through them; the node's pulses (~100 ps) then lost more area the narrower they were. Fix: R1 20 kohm
(1.06 and 4 taps low at tt; 40 kohm no better), C1 75 fF, R2 50 kohm into 15 fF.

### The comparator kicked its averaged node by 100 mV p-p
Symptom: comparator A's input swung 100 mV p-p at CLK's rate (iqm_open at tt on 78656ea), against 1 mV of LO
ripple. Cause: the 2/0.3 um input pair's gate charge (its source falls ~1 V when the tail turns on) into the
60 fF node. Fix: a 1/0.15 um pair (48 mV p-p on the 15 fF node, 979d3b3's averager); what is left comes back
each cycle and is nearly the same in the XOR and the XNOR reading that comparator searches.

### The readings' gain grew to 1.64 at ss_hot
Symptom: with the 20 kohm averager the five skews read 1.06 degrees a degree at tt, 1.64 at ss_hot, 0.89 at
ff_cold (iqm_open, decks of the XOR paths alone the same to 0.01). Cause: at ss_hot the LO lines' edges are
~200 ps and the restored lines rose in ~100 ps (INV2 24/12 um carrying four XOR paths and the XOR nodes they
pass to), so the XOR node's ~100 ps pulses became triangles whose area grows faster than their width. Fix
(partial): INV1 20/8, INV2 60/20 um and XOR gates n 1 / p 3 um: 1.12 at tt, 1.33 at ss_hot, 0.93 at ff_cold in
the XOR-path decks. Not met (1 +- 0.10): every node that carries the 100 ps pulses needs edges well under
100 ps at ss_hot; pulses set by the lines' falling (nfet) edges only, an SR latch per edge pair, are the next
step.

### The comparators decided before SEL had settled
Symptom: a SEL step took 1.10 ns at ss_hot to reach a quarter tap on comparator A's input (benches/iqm_open.sp
on 3effce8), while the logic's slow-library flow delivers SEL up to 2.2 ns after CLK's rise and the comparators
decided on CLK's fall, 3.2 ns at 2.48 GHz: 1.0 ns. Cause: the averaged node (15 fF behind 50 kohm) shares
charge with the mux and the comparator's input. First fix, taken back: the comparators on CKD = ID3 OR ID4, 3/4
of CLK's period after its rise (3effce8), put CMPA out 5.56 ns after the rise at ss_hot, about 1 ns before the
next, under the slow library's CMP-to-tap path. Fix: the comparators on CLK's fall again, and the logic skips the
decision after each SEL step (bad89a6), so SEL has a whole period more (a two-cycle path) and TAP 1.0 ns for the
DAC's 0.43 ns (140d914); the flow meets, setup 0.183 ns (clean-clone CI run of adf7286).

## Phase noise and the noise budget

### The pn bench picked its band at 2 Vpp
- Symptom: the first `signoff sim signoff/katydid.toml pn --corner tt` estimated the band from bands 0 and 15 at
  AMP_START (1.87 and 2.19 Vpp) and chose band 14/15, which at 1.2..1.4 Vpp ran at 5.00..5.05 GHz, not 4.96.
- Cause: the swing moves f by tens of MHz (the tank's capacitance follows the swing), so a band found at
  AMP_START is not the band at the calibrated code.
- Fix: bands 0 and 15 are brought to 1.2 Vpp first, f at 1.2 Vpp interpolated, and the band found from
  those.

### The pn bench's calibration reached code 1 at ff_cold
- Symptom: at ff_cold the bench stopped with "b5_a1: no oscillation measured".
- Cause: the code for 1.2 Vpp came from a straight line through two runs (code 44 at 2.64 Vpp, 20 at 1.92 Vpp
  in band 15), which extrapolates below code 0: the swing saturates with the code, so a straight line through
  two high codes falls far too steeply.
- Fix: Vpp proportional to the code, step after step (at most three for bands 0 and 15, four in the chosen
  band): the steps come from above and stop within 5 % of 1.2 Vpp (ff_cold: codes 44, 22, 15, 13 in band 0).

### The noise budget read the pump at 2.1 ps
- Symptom: the first model bench at tt with the budget printed jitter_ps 2.33..2.51, of which the pump
  2.0..2.1 ps, the MASH-2 1.1..1.3.
- Cause: the pump's noise (its `.noise` with a leg on) was scaled by the share d of the REF cycle that leg is
  on (3.4 %) for the whole spectrum. Noise that is slow against the REF cycle (the mirrors' flicker up to
  10 MHz) reaches CPOUT as a switched copy of itself, at d^2 in power; only broadband (white) noise folds in
  at d. And S at 10 MHz, taken as the white part, was still flicker.
- Fix: S_cp = d^2 (S - S_w) + d S_w with S_w the pump's noise at 100 MHz (its `.noise` now runs to 100 MHz):
  the pump 0.46..0.47 ps at tt (budget inputs of that run, recomputed), the total 1.25..1.42 ps.
