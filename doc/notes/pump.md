# Pump area: pfd, cpump, loop_filter, bias_gen

Transistor circuits (schematic netlists, `make build/cells/BLOCK.sp`). Every figure below names the run
that gave it; netlist: schematic. Corners as in the limits file: tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C,
res and cap high), ff_cold (1.89 V, -40 C, res and cap low).

## Ports and behaviour as built
- **pfd** `REF FDIV UP UPB DN DNB REF_DLY FDIV_DLY VDD VSS`: two `sky130_fd_sc_hd__dfrtp_1` (D high) clocked
  by REF (UP) and FDIV (DN); `sky130_fd_sc_hd__nand2_1` of the outputs through `pfd_rdly` clears both. UP and
  DN are active high; UPB and DNB are their complements (`pfd_split`, pass gate on the complement path). Both
  pulse for the reset delay every cycle. REF_DLY is REF through six inverters (`pfd_refdly`); FDIV_DLY is
  FDIV through an identical chain, matched to REF_DLY, for the lock detector's early-divider miss (F16).
- **cpump** `UP UPB DN DNB EN ICP2 ICP1 ICP0 VT_HOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS`:
  UP = 1 sources Icp into CPOUT, DN = 1 sinks it; idle branches steer into the dummy node that the replica
  amplifier holds at CPOUT. Icp = 10 uA x (7 + 2 x ICP[2:0]) for 10 uA sunk at IBIAS: 70..210 uA in 20 uA
  steps, below and above the filter's design point (F14); adjacent codes differ by at most 1.29 times, inside
  the 1.15/0.85 of a +-15 % window. EN = 0: no current, CPOUT high impedance, comparators, divider and park
  off, TUNE_LO = TUNE_HI = 0. EN = 1 and VT_HOLD = 1: UP/DN legs off, CPOUT parked at VDD/2 through a
  2 x 10 kohm divider and a transmission gate; comparators and the pump's bias stay on. TUNE_LO = 1 below
  2/9 VDD, TUNE_HI = 1 above 7/9 VDD (no hysteresis). The taps are a string of nine 20 kohm units behind a
  W 10 pfet switch. TUNE_LO: a pfet pair on PB's 14 uA tail with an nfet mirror load, then two inverters.
  TUNE_HI: an nfet pair on NB's 14 uA tail with an lvt pfet mirror load, a second stage that copies the
  load (lvt, half the tail's current from NB, so it trips where the pair balances), then one inverter. The
  lvt load keeps the pair's drains above CPOUT - VT at ss, -40 C, 1.71 V, where an svt load left TUNE_HI
  low at every CPOUT (doc/design-notes.md, doc/notes/corners.md).
- **loop_filter** `CPOUT VTUNE VSS`: C1 CPOUT-VSS, R2-C2 CPOUT-VSS, R3 CPOUT-VTUNE, C3 VTUNE-VSS;
  cap_mim_m3_1 and res_high_po_0p35.
- **bias_gen** `IBIAS_CP EN VDD VSS`: a beta multiplier (nfet pair 1 : 4 of W/L 1/8 units, res_high_po
  72.6 kohm in the wide one's source, pfet 1:1 mirror) with a start-up (a weak pfet charges SU, which pulls
  the pfet gate down until the nfet gate rises and MSD clears SU); four pfet units copy the core's 2.6 uA into
  a W 16 / L 8 nfet diode whose twin sinks about 10 uA from the pump's IBIAS. The current is
  2 (1 - 1/sqrt(4))^2 / (un Cox (W/L) R^2) at about 0.45 V of overdrive: it does not follow VDD (2.5 % over
  1.71..1.89 V), and the nfet's mobility (down at ss, 85 C; up at ff, -40 C) outweighs R's corner, so the
  current rises at ss_hot and falls at ff_cold, against the VCO gain's own corner spread. EN = 0: the pfet
  gate to VDD, both nfet gates and SU to VSS, no current in any branch.

## Block figures
pfd: `signoff sim signoff/katydid.toml pfd --corner X` (REF and FDIV from ideal pulses, 20 fF loads):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| UP - DN width at -0.2 / +0.2 ns offset | -0.222 / +0.225 ns | -0.225 / +0.229 ns | -0.220 / +0.222 ns |
| shortest pulse (reset delay) | 0.270 ns | 0.363 ns | 0.212 ns |
| ref_dly_ns / fdiv_dly_ns | 1.448 / 1.448 | 1.901 / 1.901 | 1.073 / 1.073 |
| PFD supply at 100 MHz | 91.6 uW | 83.5 uW | 99.5 uW |

At tt also: UP - DN width at -2 / 0 / +2 ns offset -2.025 / -0.001 / +2.028 ns, REF edge to UP 0.410 ns, UPB
fall against UP rise -10.7 ps.

cpump: `signoff sim signoff/katydid.toml cpump --corner X --out build/out-cp-X` (ideal 10 uA sink at IBIAS;
the window is the corner's own, 2/9..7/9 VDD), on the window comparator of commit bce178e. Before it
(svt TUNE_HI loads, an inverter on the pair, a W 2 tap switch) the thresholds read 0.390 / 1.410, 0.369 /
1.331 and 0.410 / 1.487 V and the idle supply 169.7, 168.6 and 171.2 uA; every other figure below is the
same to the digits shown.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| mismatch_pct_max over the window, codes 0 and 7 | 0.34 % | 1.05 % | 0.21 % |
| code 0: I_up / I_dn at VDD/2 | 69.96 / 69.99 uA | 69.96 / 69.96 uA | 69.96 / 70.00 uA |
| code 0: I_up / I_dn at the window's low end | 69.97 / 69.78 uA | 69.97 / 69.56 uA | 69.97 / 69.83 uA |
| code 0: I_up / I_dn at the window's high end | 69.85 / 70.01 uA | 69.65 / 69.97 uA | 69.88 / 70.03 uA |
| code 7: I_up / I_dn at VDD/2 | 209.8 / 209.9 uA | 209.8 / 209.8 uA | 209.8 / 210.0 uA |
| code 7: I_up / I_dn at the low end | 209.9 / 209.2 uA | 209.9 / 207.7 uA | 209.9 / 209.4 uA |
| code 7: I_up / I_dn at the high end | 209.1 / 210.0 uA | 207.6 / 209.8 uA | 209.6 / 210.0 uA |
| Icp, codes 1..6 (UP, VDD/2) | 90.0 109.9 129.9 149.9 169.9 189.9 uA | the same to 0.1 uA | the same to 0.1 uA |
| TUNE_LO / TUNE_HI thresholds (the bench's 20 mV steps) | 0.390 / 1.390 V | 0.369 / 1.331 V | 0.410 / 1.470 V |
| VT_HOLD park voltage | 0.878 V | 0.837 V | 0.919 V |
| CPOUT leakage, EN = 0 | 0.02 nA | 0.13 nA | 0.02 nA |
| pump supply, idle at code 0 (10 uA IBIAS included) | 180.4 uA | 179.3 uA | 182.2 uA |

The window comparator's load on CPOUT (the filter's C1 node; VTUNE is behind R3): the whole pump's CPOUT
capacitance, idle with EN = 1, from a 1 MHz AC run of one pump cell with CPOUT driven (own deck on the run
decks' model header, schematic netlist, signoff's start-up file), before and after the mend of bce178e:

| CPOUT | tt before / after | ss_cold before / after | ff_cold before / after |
|---|---|---|---|
| 0.4 V | 62.1 / 63.2 fF | 53.4 / 54.0 fF | 62.0 / 59.7 fF |
| 0.9 V | 48.0 / 48.0 fF | 44.0 / 43.8 fF | 45.8 / 45.8 fF |
| 1.3 V | 44.0 / 43.0 fF | 60.9 / 52.2 fF | 39.1 / 38.7 fF |
| 1.4 V | 54.0 / 51.7 fF | 66.0 / 57.8 fF | 46.6 / 44.2 fF |
| 1.5 V | 63.1 / 53.8 fF | 69.5 / 58.1 fF | 59.5 / 53.2 fF |

The input pairs are unchanged; near the top of the window MHA's drain now sits higher (lvt load), which
lowers its gate capacitance. At most +1.1 fF anywhere.

filter: `signoff sim signoff/katydid.toml filter --corner X`; bias: `... bias --corner X`:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| R2, C2, C1 | 18.00 kohm, 59.48 pF, 3.014 pF | 20.46 kohm, 66.75 pF, 3.384 pF | 15.45 kohm, 52.59 pF, 2.664 pF |
| R3, C3 | 5.001 kohm, 1.507 pF | 5.665 kohm, 1.692 pF | 4.313 kohm, 1.332 pF |
| ibias_ua (loaded by the pump cell) | 10.362 | 10.957 | 9.242 |
| IBIAS node | 0.408 V | 0.330 V | 0.484 V |
| out_ratio (into the pump's node / into a pin at VDD/2) | 0.986 | 0.983 | 0.984 |
| ibias change over 1.71..1.89 V (pump supply following) | 2.48 % | 2.60 % | 2.54 % |
| startup_ua (20 us after a 10 us ramp of VDD and EN) | 10.362 | 10.957 | 9.242 |
| bias_gen supply power | 29.2 uW | 29.1 uW | 27.9 uW |
| EN = 0 | 0.002 nA | 0.018 nA | 0.001 nA |

The bias figures are of commit f9fdba1 (2.3..2.6 s of core time a corner, the start-up transient in it).
The (VDD - VGS)/R reference before it (3026f08) gave 10.117 / 8.269 / 12.583 uA, 17.8 / 17.2 / 19.2 % over
the supply and 18.8 / 14.5 / 24.6 uW. At the crossing corner ss_cold (`signoff sim signoff/crossings.toml bias
--corner ss_cold`) the beta multiplier gives 8.353 uA (0.81 of tt: the nfet's mobility is high cold), IBIAS
at 0.277 V, out_ratio 0.977 (the first reference: 9.096 uA, 0.250 V, and its mirror gave 0.938 of its
reference there).

So the pump's current in pll_top is the table above times ibias/10 uA: 1.057 times tt's at ss_hot and 0.892
times at ff_cold (the icp lines of `model/pump_table.txt`), against the gain of a given band at 0.84..0.89 and
1.00..1.07 times tt's.

## The pump-current table (F14)
ICP[2:0] by BAND, chosen by `python3 model/filter_design.py --table model/pump_table.txt --n 24.03 24.8`: for each
band the code with the smallest worst-case |Icp x Kvco,I / (100 uA x 60 MHz/V) - 1| over the corners, Icp
at each corner's own bias (above) and Kvco,I the band's mean gain at I over that corner's window.
The loop and spur benches take their code from the same table (`icp_table` in tcl/loopdecks.tcl), and the
logic's reset value is the same (`ICP_TAB_RESET` in rtl/ctrl_regs.sv).

Kvco,I by band and corner: the band tables of the resized VCO in `doc/notes/vco.md`
(`VCO_BENCH_JOBS=1 signoff sim signoff/katydid.toml vco --corner X --out build/out-vco-X`), (f at the window's
top - f at its bottom) / window / 2, each corner at its own window. The table:

    icp_table = 4 4 4 4 4 4 3 3 3 3 3 3 2 2 2 2   (band 0 .. 15)

| band | ICP | Icp uA tt / ss_hot / ff_cold | Kvco,I MHz/V tt / ss_hot / ff_cold | Icp x Kvco,I against the design point, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| 0 | 4 | 155 / 164 / 139 | 38.7 / 32.5 / 41.3 | +0.2 % / -11.0 % / -4.7 % |
| 1 | 4 | 155 / 164 / 139 | 39.7 / 33.1 / 42.5 | +2.8 % / -9.4 % / -1.9 % |
| 2 | 4 | 155 / 164 / 139 | 40.3 / 34.1 / 44.2 | +4.3 % / -6.7 % / +2.0 % |
| 3 | 4 | 155 / 164 / 139 | 41.4 / 35.2 / 44.8 | +7.2 % / -3.6 % / +3.4 % |
| 4 | 4 | 155 / 164 / 139 | 42.1 / 36.4 / 44.8 | +9.0 % / -0.4 % / +3.4 % |
| 5 | 4 | 155 / 164 / 139 | 43.3 / 36.9 / 45.4 | +12.1 % / +1.0 % / +4.8 % |
| 6 | 3 | 135 / 142 / 120 | 44.6 / 38.1 / 46.8 | +0.1 % / -9.6 % / -6.4 % |
| 7 | 3 | 135 / 142 / 120 | 46.5 / 38.8 / 48.0 | +4.3 % / -7.9 % / -4.0 % |
| 8 | 3 | 135 / 142 / 120 | 45.4 / 40.1 / 48.6 | +1.9 % / -4.9 % / -2.8 % |
| 9 | 3 | 135 / 142 / 120 | 48.0 / 40.2 / 49.3 | +7.7 % / -4.6 % / -1.4 % |
| 10 | 3 | 135 / 142 / 120 | 48.2 / 42.2 / 50.7 | +8.1 % / +0.1 % / +1.5 % |
| 11 | 3 | 135 / 142 / 120 | 50.3 / 43.0 / 52.9 | +12.9 % / +2.0 % / +5.9 % |
| 12 | 2 | 114 / 120 / 102 | 51.1 / 43.8 / 53.7 | -3.0 % / -12.1 % / -9.1 % |
| 13 | 2 | 114 / 120 / 102 | 53.4 / 45.4 / 54.5 | +1.4 % / -8.9 % / -7.7 % |
| 14 | 2 | 114 / 120 / 102 | 53.6 / 47.6 / 54.7 | +1.8 % / -4.4 % / -7.4 % |
| 15 | 2 | 114 / 120 / 102 | 55.4 / 47.9 / 55.5 | +5.2 % / -3.8 % / -6.0 % |

Spread of Icp x Kvco,I over the bands, against 100 uA x 60 MHz/V: tt -3.0 .. +12.9 %, ss_hot -12.1 .. +2.0 %,
ff_cold -9.1 .. +5.9 %: within +-15 % at every band and corner. What is left is the gain's own spread at a
band (ss_hot 0.84..0.89 of tt, ff_cold 1.00..1.07, which the bias's 1.057 / 0.892 follows only in part) and
the code step (20 uA, 13..18 % between neighbours at codes 2..4).

The loop at each corner's highest and lowest gain (the table's Icp, the corner's own filter values):

| corner, case | band, Icp x Kvco,I | N | crossover | phase margin | closed-loop -3 dB | peaking |
|---|---|---|---|---|---|---|
| tt, highest gain | 15, 114 uA x 55.4 MHz/V | 24.03 | 0.679 MHz | 58.0 deg | 1.110 MHz | 1.54 dB |
| tt, highest gain | 15, 114 uA x 55.4 MHz/V | 24.80 | 0.660 MHz | 58.2 deg | 1.077 MHz | 1.56 dB |
| tt, lowest gain | 0, 155 uA x 38.7 MHz/V | 24.03 | 0.651 MHz | 58.3 deg | 1.059 MHz | 1.58 dB |
| tt, lowest gain | 0, 155 uA x 38.7 MHz/V | 24.80 | 0.633 MHz | 58.4 deg | 1.027 MHz | 1.61 dB |
| ss_hot, highest gain | 15, 120 uA x 47.9 MHz/V | 24.03 | 0.678 MHz | 55.7 deg | 1.135 MHz | 1.37 dB |
| ss_hot, highest gain | 15, 120 uA x 47.9 MHz/V | 24.80 | 0.660 MHz | 56.1 deg | 1.103 MHz | 1.38 dB |
| ss_hot, lowest gain | 0, 164 uA x 32.5 MHz/V | 24.03 | 0.635 MHz | 56.5 deg | 1.057 MHz | 1.40 dB |
| ss_hot, lowest gain | 0, 164 uA x 32.5 MHz/V | 24.80 | 0.618 MHz | 56.8 deg | 1.026 MHz | 1.42 dB |
| ff_cold, highest gain | 15, 102 uA x 55.5 MHz/V | 24.03 | 0.557 MHz | 58.2 deg | 0.867 MHz | 2.10 dB |
| ff_cold, highest gain | 15, 102 uA x 55.5 MHz/V | 24.80 | 0.542 MHz | 58.0 deg | 0.842 MHz | 2.14 dB |
| ff_cold, lowest gain | 0, 139 uA x 41.3 MHz/V | 24.03 | 0.564 MHz | 58.2 deg | 0.878 MHz | 2.08 dB |
| ff_cold, lowest gain | 0, 139 uA x 41.3 MHz/V | 24.80 | 0.548 MHz | 58.1 deg | 0.853 MHz | 2.12 dB |

Over every band the crossover spans 0.53..0.72 MHz and the phase margin 55.1..58.6 deg (the least at ss_hot
band 11, the corner's highest Icp x Kvco,I, 142 uA x 43.0 MHz/V). Before the beta multiplier (the table
4 4 4 3 3 3 3 3 3 3 2 2 2 2 2 2 on the (VDD - VGS)/R reference, 3026f08) the spread was tt -10.6 .. +5.2 %,
ss_hot -37.0 .. -27.4 %, ff_cold +16.9 .. +38.9 %; at the highest and lowest gains the crossover was 0.50..0.53
(ss_hot), 0.64..0.67 (tt) and 0.73..0.74 MHz (ff_cold), the phase margin 58.0..58.8 deg and the peaking
1.54..1.75 dB (N 24.03). The phase margin at ss_hot now falls by about 2.5 deg: there R2 and C2 are 1.14 and
1.12 times tt's, so the filter's zero and poles sit 1.28 times lower, while Icp x Kvco,I is now near tt's and
Icp x R2 x Kvco,I above it, so the crossover lands above the phase peak. The old reference held Icp x R2
nearly constant (-7 / +7 %), which held the phase margin but not Icp x Kvco,I.

## Loop bench runs
`signoff sim signoff/katydid.toml loop --corner X --out build/out-loop-X` (benches/loop.tcl loop, every
cell schematic but the drawn div2, extracted; the wire loads of spice/pll_top.spice). What the bench does, in
order: the sequencer's steps on the loaded VCO (calibration at band 8 from AMP_START, band search at that code
with VTUNE at the window centre, calibration in the chosen band, the verify races at the channel plus and minus
half the measured band step with one step of BAND allowed); the chosen band's tuning at five settled points
over the corner's window (2/9..7/9 VDD, read from SIGNOFF_VDD); these VCO runs use the spur bench's deck,
benches/spur/vco.sp (the tank with everything on its nets, without the MMD, PFD, pump, filter and bias:
6.6 s a run against 22 s on the whole chain, benches/loop/chain.sp, for the same band, code, VLOCK and gain;
doc/notes/cost.md); the dividers and REF's buffer (beside the band search); the pump at the table's code and
the filter at the corner; the behavioural loop fitted to those and settled; then one transistor run of the
whole pll_top from the settled state, 21 REF cycles after the aligned start: ten locked cycles, REF delayed
by 1 ns from a REF low phase after them, ten more cycles. The divider is released at 5 ns and REF starts on
its first FDIV edge, the MASH clocked three times at the run's start, so the aligned edge comes at about
11 ns (before 1aaff65: released at 12 ns, REF on the fourth FDIV edge, about 47 ns; doc/notes/cost.md). REF reaches pll_top through a kit clock buffer
(sky130_fd_sc_hd__clkbuf_4) from the reference wave (ideal, about 100 ps edges). Last, two model runs (0.1 s
each) from the transistors' own state at the step: stepped and unstepped.

- pfd_error_ns: worst |DIV - REF| over the ten cycles after the aligned start (the ten before the step).
  power_mw: VDD current times VDD over the same ten cycles (the REF buffer on a supply of its own).
- step_error_pct: the model is started, at a time T0 in the REF low phase about 4 ns before the step's
  first REF edge (PFD and pump idle), from the transistors' state there: CPOUT (C1), the R2-C2 node and
  VTUNE (C3) of the transistor run at T0; the divider's phase, its counter set so that its first FDIV edge
  falls on the transistors' FDIV edge nearest that REF edge (T0 is that edge less t_div and n0 + 1/2 I
  periods at the state's VTUNE), and REF on the transistors' grid; the MASH's place in its sequence, the
  model's MASH clocked before the run as often as the transistors' was up to that FDIV edge (the three
  clocks at the run's start and one at each FDIV edge before it), so
  every cycle after it has the transistors' modulus (the same RTL, rtl/mash2.sv, in both). The stepped model
  run delays REF by 1 ns from the same REF low phase; the unstepped one does not. Over the ten REF cycles
  after the step (windows on the undelayed REF grid; the model's response peaks about 17 cycles after it, ten
  reach about 0.9 of that peak) the response of each is its VTUNE cycle means less the unstepped model's:
  the unstepped model takes off the model's own drift from the state and the MASH's pattern on the cycle
  means. step_error_pct is the largest difference between the two responses, that is between the
  transistors' cycle means and the stepped model's, as a share of the model's largest response. The model
  from the state was checked on the model itself (example values): started from its own state 2 us into a
  settle run, its
  unstepped run followed the settle run's VTUNE cycle means to 0.17 mV over ten cycles (0.13 % of the
  response) and its stepped run's DIV - REF was the settle run's less 1.000 ns at the first stepped edge.
  The bench prints the model's DIV - REF after the step beside the transistors'.

On the beta-multiplier bias and the re-chosen table (the tree of bc14448, div2 extracted; each corner alone,
`/usr/bin/time -v signoff sim signoff/katydid.toml loop --corner C`, on a machine shared with other runs):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band; ICP code; UP / DN at lock | 12; 2; 113.92 / 113.89 uA | 15; 2; 120.43 / 120.45 uA | 6; 3; 120.05 / 120.11 uA |
| Icp x Kvco,I at lock / design point (the run below, 5c80fd1) | 0.97 (0.95) | 0.91 (0.69) | 1.00 (1.35) |
| VTUNE, mean of the ten locked cycles | 0.7196 V (33.04 mV p-p) | 1.0616 V (29.77 mV p-p) | 0.8589 V (34.53 mV p-p) |
| pfd_error_ns | 0.58515 | 0.56894 | 0.5856 |
| power_mw | 16.6408 | 14.4172 | 18.9614 |
| step_error_pct | 2.72454 | 2.32336 | 3.90349 |
| bench (wall); core-minutes | 17.5 min; 18.6 | 20.2 min; 18.9 | 26.1 min; 25.8 |

Against the run below: power +0.02 / +0.11 / -0.14 mW (bias_gen's 29 uW against 19 uW, and the pump's current
at lock), pfd_error_ns within 0.0003 ns, step_error_pct 2.72 / 2.32 / 3.90 against 2.72 / 1.83 / 4.04.
The ff_cold run's core time is 8.4 min above the earlier run's; it was not run alone, and not repeated.
The model bench at ss_hot on the same tree (`signoff sim signoff/katydid.toml model --corner ss_hot`, 14.8 min,
21.8 core-minutes): lock_time_us 29.31, amp_error_flag 1, jitter_ps 1.437..1.588 over the 32 locks (1.009..1.120
at 1f1649c, doc/notes/noise.md: the pump's current at ss_hot is now 1.32 times what it was); its rows stay met.
The model bench was not run at tt or ff_cold on this tree.

One transistor run, the model from its state at the step (the tree of 5c80fd1, div2 extracted; each
corner alone, `/usr/bin/time -v signoff sim signoff/katydid.toml loop --corner C`):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band search code; band, code; VLOCK (fit) | 18; 12, 16; 0.7048 V | 34; 15, 24; 1.0479 V | 11; 6, 11; 0.8431 V |
| gain at lock (window), MHz/V at the VCO | 102.3 (99.3..102.7) | 90.8 (68.6..98.8) | 99.5 (72.5..101.9) |
| ICP code; UP / DN at lock | 2; 111.23 / 111.20 uA | 2; 90.88 / 90.93 uA | 3; 163.48 / 163.51 uA |
| REF buffer delay; CK_MMD to FDIV | 107.0 ps; 148.7 ps | 144.9 ps; 200.8 ps | 83.0 ps; 114.5 ps |
| VTUNE, mean of the ten locked cycles | 0.7193 V (32.39 mV p-p) | 1.0588 V (24.24 mV p-p) | 0.8651 V (45.74 mV p-p) |
| the model's start: CPOUT, C2 node, VTUNE | 0.72580, 0.70480, 0.73001 V | 1.06245, 1.04764, 1.06666 V | 0.87038, 0.84365, 0.87506 V |
| DIV - REF after the step, model less transistors | -2.3..+3.9 ps | -6.9..-2.1 ps | -1.7..+21.6 ps |
| pfd_error_ns | 0.585138 | 0.568828 | 0.585789 |
| power_mw | 16.6234 | 14.3027 | 19.1023 |
| step_error_pct | 2.72398 | 1.8303 | 4.0442 |
| transistor run / bench (wall); core-minutes | 16.5 / 17.9 min; 18.9 | 10.9 / 12.3 min; 13.5 | 14.8 / 16.2 min; 17.4 |

The same bench with the transistor run from the first divider edge (1aaff65 on; doc/notes/cost.md):
pfd_error_ns 0.583243 / 0.564235 / 0.585079, power_mw 16.6236 / 14.3028 / 19.1025, step_error_pct 2.71952 /
1.77742 / 4.07088 at tt (1aaff65), ss_hot and ff_cold (d492d6b).

At each corner the model starts 4.0 ns before the step's REF edge, FDIV edge 14 after release (the MASH
clocked 14 times before the model's run), 11 I edges before it. Step responses at tt (mV, REF-cycle means
of VTUNE less the unstepped model's from the same state):

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistors | -10.99 | -29.37 | -48.35 | -64.78 | -78.08 | -91.12 | -101.85 | -112.52 | -120.97 | -126.91 |
| model | -12.10 | -31.85 | -50.50 | -67.07 | -81.59 | -94.25 | -105.13 | -114.55 | -122.35 | -128.86 |

The model's response is nearly that of its own settled lock (-12.11 .. -129.20 mV in the earlier tt run's
table below); the transistors now respond 1.1..3.5 mV less than the model in every cycle,
where the stepped-minus-unstepped transistor runs gave 2.1..7.4 mV less. The transistors' VTUNE at lock is
15 mV above the fitted VLOCK at tt (0.7193 against 0.7048 V), so from the same state the model's unstepped
run drifts down toward its own lock, which the transistors' run does not; that drift is likely part of
the difference (not separated here).

The runs below are of the bench before the one-run change (two transistor runs at once, the step after five
locked cycles, the model from its own settled lock).

The resized VCO. tt: the VCO of f761752 (CF 13.41 um), the amplitude code by one proportional step;
ff_cold: the VCO of 4f78710 (CF 13.32 um), the calibration repeated to within 5 % of 1.2 Vpp (design notes,
'BAND_ERR at ff_cold'); ss_hot was not run on the resized VCO then (its first-cut run is below):

| figure | tt | ff_cold |
|---|---|---|
| window (2/9..7/9 VDD), centre | 0.4000..1.4000 V, 0.9000 V | 0.4200..1.4700 V, 0.9450 V |
| band search code (band 8 calibrated) | 25 | 11 |
| band search | band 13 (4.9538 GHz at code 25), step 36.6 MHz | band 5 (4.9493 GHz at code 11), step 34.2 MHz |
| verify (calibrated code) | band 13 at code 18 gives 5.0103 GHz at the centre, +50.3 MHz from the channel: fast, step down; band 12 at code 17 gives 4.9759 GHz at the centre, +15.9 MHz from the channel: both races pass | band 5 at code 11 gives 4.9493 GHz at the centre, -10.7 MHz from the channel: both races pass |
| lock band; VTUNE (fit), from the centre | 12; 0.7410 V, -159 mV, -32 % | 5; 1.0436 V, +99 mV, 19 % |
| gain at lock (window), MHz/V at the VCO | 100.2 (94.5..100.4, mean 98.8) | 102.3 (71.8..101.4, mean 94.4) |
| ICP code; UP / DN at lock | 2; 111.23 / 111.21 uA | 3; 163.47 / 163.56 uA |
| Icp x Kvco,I / (100 uA x 60 MHz/V) | 0.93 | 1.39 |
| REF buffer delay | 107.0 ps | 83.0 ps |
| VTUNE, mean of the ten cycles | 0.7556 V (32.95 mV p-p) | 1.0661 V (47.62 mV p-p) |
| pfd_error_ns | 0.587512 | 0.59302 |
| step_error_pct | 5.70445 | 5.93044 |
| power_mw | 16.7275 | 19.0343 |
| transistor runs (two at once) / bench | 12.6 min / 18.0 min | 11.4 min / 17.4 min |

Step responses at tt (mV, REF-cycle means, stepped minus unstepped), the plot doc/plots/loop_tt_step.png:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistors | -10.06 | -28.05 | -45.56 | -61.46 | -74.89 | -86.99 | -97.80 | -107.52 | -116.02 | -122.56 |
| model | -12.11 | -31.87 | -50.50 | -67.07 | -81.62 | -94.23 | -105.17 | -114.54 | -122.45 | -129.20 |

The transistors respond about 16 % less than the model in the first cycle and 5 % less by the tenth, at every
corner run: the model's VTUNE node lacks the VCO's own load (varactor wells and the 18 fF wire on VTUNE), which the
linear loop (model/loop_linear.py) reads as about 0.35 pF more on C3 (an estimate, not a run).

The first-cut VCO (before the VCO's resizing, 0a49548; the ICP table then a first guess: code 1 at ss_hot's
band 14, code 4 at ff_cold's band 2; tt before the wire loads; all three compared over 15 cycles after the step):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| window (2/9..7/9 VDD), centre | 0.4000..1.4000 V, 0.9000 V | 0.3800..1.3300 V, 0.8550 V | 0.4200..1.4700 V, 0.9450 V |
| band search code (band 8 calibrated) | 31 | 63 | 21 |
| band search | band 9 (4.9711 GHz at code 31), step 40.8 MHz | band 14 (4.9754 GHz at code 63), step 47.5 MHz | band 2 (4.9651 GHz at code 21), step 32.5 MHz |
| verify (calibrated code) | band 9 at code 28 gives 4.9726 GHz at the centre, +12.6 MHz from the channel: both races pass | band 14 at code 54 gives 4.9790 GHz at the centre, +19.0 MHz from the channel: both races pass | band 2 at code 16 gives 4.9762 GHz at the centre, +16.2 MHz from the channel: both races pass |
| lock band; VTUNE (fit), from the centre | 9; 0.7796 V, -120 mV, -24 % | 14; 0.6703 V, -185 mV, -39 % | 2; 0.7799 V, -165 mV, -31 % |
| gain at lock (window), MHz/V at the VCO | 104.3 (99.2..105.0, mean 103.6) | 103.1 (69.4..102.2, mean 94.9) | 100.2 (77.9..104.6, mean 98.3) |
| ICP code; UP / DN at lock | 2; 111.23 / 111.23 uA | 1; 74.39 / 74.34 uA | 4; 188.63 / 188.63 uA |
| Icp x Kvco,I / (100 uA x 60 MHz/V) | 0.97 | 0.64 | 1.58 |
| REF buffer delay | 107.0 ps | 144.9 ps | 83.0 ps |
| VTUNE, mean of the ten cycles | 0.7995 V (42.61 mV p-p) | 0.6791 V (21.57 mV p-p) | 0.8075 V (57.61 mV p-p) |
| pfd_error_ns | 0.672158 | 0.590448 | 0.599156 |
| step_error_pct | 4.00701 | 3.44538 | 6.87543 |
| power_mw | 16.019 | 14.4077 | 19.0366 |
| transistor runs (two at once) / bench | 14.3 min / 18.5 min | 14.2 min / 19.4 min | 20.4 min / 26.6 min |

After the window comparator's mend (commit ac6c8ac, bench and pump of bce178e), once at tt:
`signoff sim signoff/katydid.toml loop --corner tt --out build/out-cp-loop` (every cell schematic but the
drawn div2, extracted): band 12 at amplitude code 16, VTUNE 0.7048 V at lock (-195 mV from the centre), ICP
code 2 (UP / DN 111.23 / 111.20 uA), pfd_error_ns 0.58515, step_error_pct 6.1383, power_mw 16.623:
lock_ch26_tt, lock_ch26, model_phase_step and power_locked met at tt. 730 s of wall time, 1263 s user
(two transistor runs at once).

## Design failures

In `doc/design-notes.md`, section 'PFD, pump, filter, bias', and for the loop bench 'Loop bench and project
tools'.

## Open
- bias_gen at ss_cold gives 0.81 of tt's current; there is no gain table at ss_cold to check Icp x Kvco,I against.
- No mismatch run of bias_gen (a core unit is 8 um2, RB 72 um long) and no noise run of it alone (the model
  bench's pump `.noise` includes it).
- Comparators have no hysteresis; TUNE_LO/TUNE_HI can toggle while CPOUT sits on a threshold. Both trip
  within 3 mV of 2/9 and 7/9 VDD at the seven corners (benches/cpump_window.sp); no mismatch run of them.
- No mismatch run of the UP/DN matching; no noise run of the pump and bias.
