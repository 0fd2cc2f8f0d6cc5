# Reference spur: the spur bench (row ref_spur)

`tclsh benches/spur.tcl`, a command bench in `signoff/katydid.toml` (`spur`), figure `spur.ref_dbc`, row
ref_spur: at most -40 dBc at I, every corner. Run while working with
`signoff sim signoff/katydid.toml spur --corner C --out build/out-spur`.

What is simulated, and on what:
- **VCO gain**: transistors (schematic cells; div2 is its extracted netlist, capacitance only, through its
  `layout` key), on `benches/spur/vco.sp`: the tank and everything on its nets as in `spice/pll_top.spice`
  (coil, lc_vco, amp_reader off, div2, lo_buf with the mixer's 150 fF a line, the wires), without the MMD,
  PFD, pump, filter and bias, which are not on the tank's nets.
- **Loop**: PFD, cpump and bias_gen on transistors (schematic) with the loop filter cell, the wire loads of
  `spice/pll_top.spice` on their nets; the VCO behavioural (linear, the measured gain at the lock point) and
  the divider ideal (by 2 x 24.80 from the VCO, every cycle the same: no MASH).

## What the bench does
1. **The channel's band and the gain there**, by the loop bench's own procedure for the lock point and the
   gain (`loopdecks::lock_point` in `tcl/loopdecks.tcl`, since 1aaff65), each run of `benches/spur/vco.sp`
   from its operating point: amplitude calibration at band 8 from AMP_START (44) to within 5 % of 1.2 Vpp,
   band search at that code with VTUNE at the window centre, calibration in the chosen band, the verify races
   (the channel within half a band step of the centre; one step of BAND allowed), the band's tuning at five
   settled points over the corner's window (2/9..7/9 VDD), a cubic through them. VLOCK is the VTUNE of
   4.960 GHz on the cubic, KVCO its slope there. ICP is the table's code for the band
   (`loopdecks::icp_table`, doc/notes/pump.md). `loopdecks::vco_template` names the deck (empty for the
   loop bench's own `benches/loop/chain.sp`: the band and tuning decks that `band_at` and `tuning` write for
   the loop bench were compared with those of 5c6afd2, ngspice stubbed out, and are the same to the byte).
2. **The lock point's phase.** `benches/spur/loop.sp` with the loop open (the divider's phase held) and the
   filter at VLOCK: two runs of six REF cycles at once, the divider 0 and 100 ps behind REF, read the pump's
   net charge a cycle over the last four (through a 0 V source in CPOUT). The phase where the line through
   the two is zero is the lock's static phase error (reset delays, pump mismatch, charge injection). No
   zero within half a cycle, or a charge that does not fall as the divider leads, is "no lock".
3. **The closed loop** from that phase, the filter at VLOCK: the divider's lead V(TH) in ps integrates
   1e12 x KVCO x (V(VTUNE) - VLOCK) / (2 x 24.80 x 100 MHz); 20 REF cycles to settle, 10 measured. Lock in
   the measured cycles: |DIV - REF| under 1 ns at every REF edge (the project's lock, as lock_ch26 and the
   model's true lock), the pump's mean current within 1 % of Icp (not still pulling), VTUNE's mean inside
   the window; otherwise the bench ends with "no lock".
4. **The spur.** VTUNE's harmonics A_k at k x 100 MHz, k = 1..5, over the ten measured cycles
   (`meas::harmonic`: a straight drift through the first and last period's means taken off, trapezoidal
   integrals on the simulator's points; tcltest cases in `tcl/tests/meas.test`). Narrow-band FM: at I the
   gain is KVCO/2, so the spur k x 100 MHz from the carrier is 20 log10(KVCO/2 x A_k / (2 x k x 100 MHz))
   dBc. `ref_dbc` is the largest of the five (always k = 1 so far).

Any ngspice error, a run that does not reach its end, a measure that cannot give a finite answer, or no lock
ends the bench with a one-line reason and no figure.

Left out, and which way it leans: the varactors' load on VTUNE (the real VTUNE node has more capacitance,
so less ripple: the figure is pessimistic by that); the MASH (its fractional sequence moves the pump's
pulses cycle by cycle; that is noise and fractional spurs, which the jitter row budgets, not the reference
spur); the VCO's own coupling onto VTUNE at 4.96 GHz (not at a multiple of 100 MHz).

## Figures
`signoff sim signoff/katydid.toml spur --corner C --out build/out-spur` under `/usr/bin/time`, one corner
at a time, alone on the machine apart from other runs. tt at 6047ebf, ss_hot and ff_cold at
264a8ee (the same bench; 264a8ee only prints a failure's reason once instead of twice). Netlists as above
(schematic, div2 extracted; the loop's VCO and divider behavioural).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| calibration at band 8 (from code 44) | code 18, 1.182 Vpp | code 34, 1.209 Vpp | code 11, 1.243 Vpp |
| band search, band step | band 12 (4.9692 GHz), 39.5 MHz | band 15 (4.9019 GHz), 41.6 MHz | band 6 (4.9697 GHz), 33.9 MHz |
| verify at the calibrated code | band 12, code 16: 4.9798 GHz, +19.8 MHz, both races pass | band 15, code 24: 4.9418 GHz, -18.2 MHz, both pass | band 6, code 11: 4.9697 GHz, +9.7 MHz, both pass |
| band's tuning over the window | 4.9291..5.0307 GHz | 4.8955..4.9828 GHz | 4.9226..5.0222 GHz |
| VLOCK; KVCO at the VCO (at I) | 0.7048 V; 102.3 (51.1) MHz/V | 1.0479 V; 90.8 (45.4) MHz/V | 0.8431 V; 99.5 (49.7) MHz/V |
| ICP code (Icp at this corner, pump.md) | 2 (111 uA) | 2 (91 uA) | 3 (163 uA) |
| open loop: pump charge a cycle at 0 / -100 ps | -7.350 / +6.244 fC | -8.520 / +2.103 fC | -9.715 / +10.163 fC |
| lock point: divider against REF | 54.1 ps behind | 80.2 ps behind | 48.9 ps behind |
| closed, cycles 21..30: DIV - REF | +51.2..+52.2 ps | +79.9..+80.0 ps | +45.4..+45.8 ps |
| VTUNE mean - VLOCK; p-p (drift included) | +0.54 mV; 0.182 mV | -0.01 mV; 0.075 mV | +0.16 mV; 0.655 mV |
| the pump's mean current | +0.0154 uA | -0.0044 uA | -0.0285 uA |
| VTUNE at 100 / 200 / 300 / 400 / 500 MHz | 6.606 / 3.173 / 2.079 / 1.551 / 1.262 uV | 2.483 / 1.245 / 0.841 / 0.645 / 0.537 uV | 12.426 / 5.511 / 3.604 / 2.596 / 2.065 uV |
| spurs at I, k = 1..5 | -115.4 / -127.8 / -135.0 / -140.1 / -143.8 dBc | -125.0 / -137.0 / -143.9 / -148.7 / -152.3 dBc | -110.2 / -123.3 / -130.5 / -135.8 / -139.8 dBc |
| **ref_dbc** | **-115.445** | **-124.976** | **-110.201** |
| VCO part / whole bench (the bench's own clock) | 63.6 / 93.6 s | 69.6 / 99.9 s | 71.0 / 103.1 s |
| `/usr/bin/time` of `signoff sim`: wall; user + system | 95.1 s; 113.2 s | 101.2 s; 118.5 s | 104.4 s; 122.8 s |

tt again at 7d45de9 (the bench as committed): ref_dbc -115.445, the same steps and figures; 111.2 s wall,
129.9 s user + system (a busier machine).

On the beta-multiplier bias and its pump table (bc14448; ICP 2 / 2 / 3 at bands 12 / 15 / 6: 114 / 120 /
120 uA) against the tree before it (3026f08; 111 / 91 / 163 uA), each corner alone:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_dbc, 3026f08 | -115.42 | -124.95 | -110.21 |
| ref_dbc, bc14448 | -115.21 | -119.32 | -115.19 |
| VTUNE at 100 MHz, 3026f08 / bc14448 | 6.627 / 6.784 uV | 2.491 / 4.760 uV | 12.411 / 6.993 uV |
| lock point (divider behind REF), bc14448 | 54.1 ps | 81.7 ps | 48.2 ps |
| core-minutes, 3026f08 / bc14448 | 2.59 / 1.89 | 2.85 / 2.16 | 4.22 / 2.34 |

The spur follows the pump's current: up 5.6 dB at ss_hot, down 5.0 dB at ff_cold.

ref_spur is met at the three corners, by 70 dB or more; the row is off `signoff/pending`. Cost: 1.9 to 2.05
core-minutes a corner (at most 4 asked), at most two ngspice runs at once (the tuning points and the two
open-loop runs go in pairs).

### Checks of the bench's own choices (by hand, same header and cells as signoff gives at tt)
- **The lighter VCO deck**: band 8 at code 25 and VTUNE 0.9 V, on the loop bench's `benches/loop/chain.sp`
  (the whole `pll_top`) and on `benches/spur/vco.sp`: 4.777147 against 4.777145 GHz, 1.5249 Vpp both; 22.2 s
  against 6.6 s of user time (ngspice -b on the filled decks, signoff's start-up file).
- **Time step** (at most 20 ps, 500 a REF cycle): the same closed run at 10 ps read -116.1 dBc against
  -115.4 (tt; the lock point 53.7 against 54.1 ps); the two open runs and the closed run took 60 s of user
  time at 10 ps against about 35 s at 20 ps.
- **Settling**: a 40-cycle closed run from the lock point (tt, with VLOCK 0.741 V and KVCO 100 MHz/V put in
  by hand) read -115.2 dBc over cycles 11..20, -116.8 over 21..30 and -117.4 over 31..40: the figure moves
  by about 2 dB after the first 20 cycles, against 70 dB of margin.

## Why no pump slip in lock can fail the row by its figure
The spur needs 39 mV of ripple at 100 MHz on VTUNE at tt for -40 dBc (44 mV at ss_hot, 40 mV at ff_cold,
each at its KVCO). The most any pump can put there is a square wave of +-Icp, whose fundamental is
4/pi x Icp, through the filter's transimpedance from CPOUT's current to VTUNE at 100 MHz (C1 with R2-C2 and
R3-C3, the filter bench's values in doc/notes/pump.md, plus the 18 fF wire on VTUNE): 104.6 ohm at tt,
74.7 at ss_hot, 149.9 at ff_cold, so 14.8 / 8.7 / 31.1 mV and -48.4 / -54.1 / -42.2 dBc (hand calculation,
not a run). A pump fault in lock cannot fail ref_spur's figure at tt; one that the pump can only balance far
from REF fails the bench's lock test instead, as the product's lock detector would (DN still high at
FDIV_DLY, about 1.45 ns after the divider's edge at tt, is a miss: doc/crossings.md, crossing 3).

## The planted fault tried (a PARK / PARKB slip), and why it is not in the run
The pump's window block is instantiated with PARK and PARKB in each other's place (`spice/cpump.spice`,
`xwin`), a port-order slip: the park's transmission gate and divider conduct while the pump runs, and are
open when VT_HOLD asks for the park. In lock the 5 kohm source at VDD/2 pulls CPOUT (about 39 uA at tt's
VLOCK of 0.705 V), which the pump can cancel only with the divider about 2 ns off REF.
It was a `[[fault]]` of `signoff/katydid.toml` (`fails = "spec:ref_spur"`, `build = "make netlists"`, the
patch `tests/faults/cpump_park_swapped.patch`) from 6047ebf to b325455, and is no longer: see the end of this
section.

How it was checked (tt, on a copy): `git archive HEAD | tar -x -C build/fc`, the working `signoff/katydid.toml`
copied in, `patch -p1 < ../../tests/faults/cpump_park_swapped.patch`, `make netlists`, `make layout`, then
`signoff sim signoff/katydid.toml spur --corner tt --out build/out-spur` in the copy: the open-loop runs read
+102.457 and +107.613 fC a cycle (the zero extrapolated to the divider 1987 ps ahead); the closed run held
DIV - REF at -2130.5..-2082.1 ps with the pump still pulling (+1.0902 uA) and VTUNE 26 mV off VLOCK; the bench
ended "spur bench: no lock: |DIV - REF| reaches 2.130 ns in the measured cycles (under 1 ns in lock)", exit 1,
and the row read "not measured" (104.0 s wall, 122.6 s user + system). Without the patch the same commit
meets the row at tt (-115.445 dBc above).

The other corners, on a copy of 4b037e6 patched the same way (`signoff sim ... spur --corner C` in the copy):
ss_hot ends "no lock: |DIV - REF| reaches 2.216 ns" (the divider 2.2 ns behind REF, the pump still pulling
-1.37 uA, VTUNE 36 mV below VLOCK; 107.4 s wall, 128.4 s user + system); at ff_cold VLOCK (0.843 V) is near
the park's 0.945 V, the pull is smaller against a larger Icp, the loop holds DIV - REF at -0.73 ns and the
bench prints ref_dbc -60.98 (3.59 mV at 100 MHz on VTUNE), met, 49 dB above the clean -110.2 (104.5 s wall,
123.5 s user + system). So the slip stops the bench at tt and ss_hot and not at ff_cold.

signoff's own fault stage on it: a copy of `signoff/katydid.toml` of b325455 with this fault alone, `signoff run
COPY --only faults` in a worktree. Its run of the patched copy ended "ERROR spec 0 of 1 items passed ... error
ref_spur: 2 of 3 runs gave no value: at tt, the command of bench spur exited with 1: spur bench: no lock":
signoff reports a bench that ends without a figure as an error, not as a failed row, and its manual says a
crash is no catch (`signoff help project`, faults). The stage's verdict was not awaited: its clean run reruns
the whole spec stage (every bench at every corner), and it was stopped. The entry and its patch were taken out
of the project, since by the hand calculation above no slip that leaves the loop in lock can take the figure
over -40 dBc. The second circuit fault aims at the iq bench instead: lo_buf's Q converters on the wrong CML
phases (`tests/faults/lobuf_q_pair_crossed.patch`; error_deg 179.92 at tt on a copy of 17e0f84).

A first candidate, the replica amplifier's input taken from DUM instead of CPOUT (`xamp DUM DUM ...`), did
not move the figure: the lock point went from 54.1 to 48.3 ps behind REF and ref_dbc from -115.4 to -117.2 dBc
(tt, the bench's steps 2 and 3 by hand with VLOCK and KVCO of the tt run): DUM's MIM capacitor and the
amplifier's own balance keep it near CPOUT. It was not kept.

Two more slips, each the strongest of its kind by the analysis recorded there, are kept with this one in
`doc/attempts/spur_fault.md` (runs on copies of d81d4d3): C1's lower plate on VTUNE (the filter) read
-96.3 dBc at tt, and RD3's lower end on CPOUT (a leak of 7 % of Icp inside the pump) -68.6 dBc at tt and
-64.5 at ff_cold, both locked and met. No `[[fault]]` for ref_spur was added.

## Open
- The figure is on schematic cells (div2 extracted); the pump, PFD and filter are not drawn.
- No mismatch run of the pump (UP/DN mismatch moves the lock phase and the charge a cycle, but the bound
  above holds for any pump).
