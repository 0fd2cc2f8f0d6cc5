# Phase noise and the noise budget

Two parts: the `pn` bench, the VCO's phase noise at 1 MHz from its impulse
sensitivity function (stretch row vco_phase_noise), and the noise budget of the loop, `model/noise_budget.py`,
which the model bench runs at every true lock of its cold starts (row jitter). Both are estimates, and say so
where they print. Files: `benches/pn.tcl`, `model/pn_isf.py`, `tcl/vconoise.tcl` (the model bench's VCO runs),
`model/noise_budget.py`, `tcl/modelbench.tcl` (step 4), `tcl/modeldecks.tcl` and `benches/model/pump.sp`
(the pump's `.noise`), `doc/plots/pn_by_source.png`. NumPy only: neither script imports SciPy, so `.ci/run`
needs nothing more for them; matplotlib only for the plot (not in CI).

## The pn bench (`tclsh benches/pn.tcl`, signoff bench `pn`)

The VCO as the vco bench loads it: coil + lc_vco + amp_reader (DET_EN 0) + div2 (EN high) and the wiring
capacitors `spice/pll_top.spice` puts on OUTP/OUTN. The lc_vco, coil and detector are their schematic
netlists; div2 is its extracted netlist (its layout key in `signoff/katydid.toml`).

1. **Channel 26's band at the calibrated code**, found cheaply as the loop bench finds it (10 ns runs, VTUNE
   at the window centre): bands 0 and 15 at AMP_START, then each at codes scaled by Vpp proportional to the
   code until within 5 % of 1.2 Vpp; f at 1.2 Vpp of both; the band for 4.96 GHz by the bank's capacitance
   (1/f^2 linear in the band code); that band and its neighbour, the nearer kept; its code calibrated the
   same way; the loop bench's verify (one band toward the channel where f is more than half a band step off).
   About ten 10 ns runs, two at a time.
2. **ISF**: a reference transient and the same with 48 charge kicks of 10 fC (4 ps triangles, about 2 % of
   the tank's charge swing), 2.5 ns apart from 12 ns, alternately differential (+q into OUTP, -q into OUTN)
   and common (+q into both), each type stepping through 24 phases of the cycle; both runs side by side,
   128 ns each. A kick's phase shift is the crossing-time difference between the kicked and the reference
   run (both edges of OUTP - OUTN) over the last 0.6 ns before the next kick, less the same before the kick:
   the reference run cancels the slow drift of f (the varactor gates settle over about 20 ns,
   `doc/notes/cost.md`). The phase settles about 1.5 ns after a kick; within the windows it moves by at most
   0.23..0.30 mrad (`isf_window_spread_mrad`), against 10..20 mrad of a kick. h(theta) is fitted with four
   harmonics.
3. **.noise at the cycle's bias points**: lc_vco's own instances (read from the netlist) frozen at 16 points
   of one cycle of the reference run: OUTP and OUTN held by voltage sources, whose noise currents are the
   tank's sources (their differential and common parts); the inner nodes SP and SN held at their transient
   values through 1 kH (a short for the operating point, open at the noise frequencies). Sparse 1.3 (the
   default; KLU breaks `.noise`). At 10 kHz, 100 kHz, 1 MHz and at the carrier.
4. **The estimate** (`model/pn_isf.py`, which has the equations): white part from h^2 S at the carrier
   (less its mean, which carries the low-frequency noise) plus the coil's series R as a current across the
   tank; the upconverted part from (mean of h sqrt(S)) ^2 at the offset. L(f) = (W + LF(f)) / (2 (2 pi f)^2).
   pn_1mhz_dbc is at 1 MHz from the measured carrier (4.94..4.98 GHz), referred to 4.9 GHz by
   20 log10(4.9 GHz / f0) (0.03..0.14 dB).

Not counted: the divider's and the detector's own noise (they load the tank in the transient), the supply,
VTUNE (the loop's budget has the filter and the pump). The low-frequency part takes each bias point's
sources as one (an upper bound where several uncorrelated sources cancel in the mean, a lower one where not).

Checks on the method: the differential ISF's rms, 1.339 rad/pC at tt (1.25 Vpp, 4.976 GHz), is within 1 % of
a sine ISF on the tank's charge, 1 / (sqrt(2) C V) = 1.33 rad/pC with C = 1 / ((2 pi f0)^2 1.2 nH) = 0.853 pF
and V = 0.625 V; the coil's part alone, -120.2 dBc/Hz at 1 MHz, is the tank-loss floor, and the white total is
4.6 dB above it (the core's and the arrays' noise: the oscillator's noise factor).

### Figures

Each `signoff sim signoff/katydid.toml pn --corner C --out build/out-noise` at ece2c98 (schematic VCO,
extracted divider), alone on the shared machine:

| corner | band, code | f0 (GHz) | Vpp | pn_1mhz_dbc | white at 1 MHz | coil alone | upconverted at 10 k / 100 k / 1 MHz | wall | core |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12, 17 | 4.9756 | 1.250 | -115.61 | -115.55 | -120.17 | -78.5 / -107.8 / -133.1 | 69 s | 2.2 min |
| ss_hot | 15, 24 | 4.9427 | 1.207 | -114.40 | -114.39 | -118.96 | -77.5 / -106.9 / -132.2 | 67 s | 2.0 min |
| ff_cold | 6, 11 | 4.9696 | 1.203 | -116.18 | -116.15 | -120.61 | -78.8 / -107.7 / -132.8 | 70 s | 2.2 min |

At tt the bench lands where the loop bench's band search and verify land (band 12 at code 17, 4.9759 GHz at
the centre, `doc/notes/pump.md`); at ff_cold the loop bench's search kept band 5 at code 11 (4.9493 GHz), the
pn bench band 6 (4.9705 GHz): both within half a band step of the channel, reached from either side.

The row's limit is -108 dBc/Hz: met at every corner by 6.4 dB or more (a stretch row, an estimate). The
upconverted low-frequency noise (flicker of the core) crosses the white part near 10..15 kHz; at 1 MHz it is
17 dB under it. Costs: wall and user + system time of `/usr/bin/time`, within the 5 core-minutes a corner.

## The noise budget (`model/noise_budget.py`, in the model bench)

The equations are at the head of the script. At each true lock of the model bench's cold starts (32 LOs a
corner) the loop is the linear one of `model/filter_design.py` with that lock's measured Icp (ICP code from
the table, pump current measured on transistors), its gain at the lock point (from the fitted tank) and N;
the filter as the pump deck measured it at the corner (AC analysis of loop_filter; the model's own values).
Sources at I (2.4 GHz):

- **reference**: -140 dBc/Hz flat at 100 MHz, the architecture's assumption (not a measurement), times N^2 |H|^2.
- **pump**: `.noise` of the pump with bias_gen (model bench's pump deck, UP or DN on at each ICP code, CPOUT
  held at VDD/2), 10 kHz..100 MHz. The noise reaches CPOUT only while a leg is on: for a share d of the REF
  cycle, d = (reset pulse + the MASH's mean timing error on that side) / 10 ns, 3.2..3.4 % at tt. The slow
  part (flicker) enters at d^2, the white part (S at 100 MHz) at d.
- **filter resistors**: 4kT/R across R2 and R3, VTUNE per such current by a nodal solution, through the VCO
  and 1/(1+G).
- **MASH-2**: (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^2 |H|^2, the second-order MASH's quantisation
  through the loop at each lock's gain, so the highest-gain lock point of the corner is among them (F6).
- **VCO**: white part and upconverted part at that lock (below), at I (-6 dB), through 1/(1+G).

Jitter on I: sigma_phi^2 = 2 int L df over 10 kHz..10 MHz, divided by 2 pi f_I. The model bench prints
jitter_ps for every true lock (32 values a corner; the row judges each) and each lock's split by source.

### The VCO's noise at the bench's own lock points

`tcl/vconoise.tcl`, after the cold starts, on the pn bench's deck and method (coil + lc_vco + amp_reader with
DET_EN 0 + div2 and the wiring on OUTP/OUTN; `model/pn_isf.py`): at three true locks, each at its own band,
AMP code and VTUNE at LOCK, a reference transient and the same with 24 charge kicks of 10 fC (12
differential, 12 common, 2.5 ns apart from 12 ns, 72 ns a run; the fewest the four-harmonic ISF fit takes),
side by side, then `.noise` of lc_vco frozen at 16 bias points of one cycle of the reference run. The points:
the locks with the lowest and the highest VCO frequency (the anchors), and the lock nearest their middle
in another band (the check). Every lock's white part (at 1 MHz) and upconverted part (10 kHz, 100 kHz,
1 MHz), in dB, are the anchors' straight line in the lock's VCO frequency; the bench prints the check run
against the line, and each lock's VCO noise at 1 MHz in the noise budget's line before its jitter_ps.
Three points cost 6 transients of 72 ns and 3 `.noise` decks (figures below).

### Figures

On the tree of 6a7e8cb (schematic netlists; the VCO's noise from the bench's own runs, the filter measured),
`signoff sim signoff/katydid.toml model --corner C`; the VCO points are the runs' own lines:

| corner | anchors (band, AMP, VTUNE): VCO total at 1 MHz (dBc/Hz) | check run, line against it | jitter_ps, 32 locks | highest Icp x gain lock (its VCO at 1 MHz): MASH-2 / pump / VCO / total (ps) |
|---|---|---|---|---|
| tt | channel 11 RX (8, 18, 0.797 V) -114.81, 26 TX (11, 16, 1.086 V) -114.60 dBc/Hz | 19 RX (10, 17, 0.791 V) -114.61, -0.09 dB | 1.222..1.418 | 18 RX (VCO -114.71): 1.298 / 0.470 / 0.154 / 1.418 |
| ss_hot | 11 RX (12, 27, 0.941 V) -114.08, 26 TX (15, 23, 1.004 V) -113.98 | 19 RX (14, 24, 0.748 V) -113.50, -0.53 dB | 1.025..1.140 | 24 RX (VCO -113.99): 0.939 / 0.555 / 0.184 / 1.140 |
| ff_cold | 11 RX (1, 13, 1.035 V) -117.01, 26 TX (6, 12, 0.871 V) -117.12 | 19 RX (3, 12, 1.143 V) -116.66, -0.41 dB | 1.582..1.870 | 15 RX (VCO -117.04): 1.792 / 0.424 / 0.105 / 1.870 |

The line misses the check by up to 0.53 dB (ss_hot, where the check lock's swing is 1.132 Vpp against the
anchors' 1.18; at ff_cold 1.255 against 1.29..1.30, 0.41 dB): the swing, not the band, moves the VCO's noise between locks. At 0.11..0.19 ps of the jitter
the VCO's share moves by about 6 % a dB. The pn bench's figure at tt (channel 26's band 12, -115.61 dBc/Hz,
divider extracted) and the model bench's (band 11, -114.60, schematic divider) differ by their decks' loads.

### Figures (the table of ece2c98, before)

Each `signoff sim signoff/katydid.toml model --corner C --out build/out-noise` at 1f1649c (blocks on
transistors with the divider extracted, then the model; the table of ece2c98), one corner at a time on the
shared machine. jitter_ps is judged at each of the 32 true locks; the split is at the corner's highest
Icp x gain lock (the model bench's own line "highest Icp x gain"), in ps:

| corner | jitter_ps, 32 locks | highest Icp x gain lock | reference | pump | filter R | MASH-2 | VCO | total | wall | core |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.222..1.419 | channel 18 rx, 131.5 uA, 48.6 MHz/V, PM 58.2 deg | 0.271 | 0.471 | 0.093 | 1.300 | 0.138 | 1.419 | 9.7 min | 17.0 min |
| ss_hot | 1.009..1.120 | channel 24 rx, 90.9 uA, 51.1 MHz/V, PM 59.0 deg | 0.237 | 0.545 | 0.124 | 0.920 | 0.180 | 1.120 | 9.0 min | 15.7 min |
| ff_cold | 1.642..1.945 | channel 15 rx, 188.7 uA, 47.8 MHz/V, PM 55.1 deg | 0.314 | 0.433 | 0.068 | 1.832 | 0.114 | 1.945 | 10.3 min | 17.2 min |

The row (at most 3.0 ps, every corner) is met at all three: 1.05 ps of margin at the worst lock, ff_cold's
channel 15 receive. The MASH-2 leads at every corner and grows with Icp x gain: ff_cold's highest lock runs at
1.6 times tt's (F14: bias_gen follows VDD, so the pump's current rises with the gain), and its closed-loop
bandwidth of 1.54 MHz lets more of the shaped quantisation noise through (F6). The pump is next
(0.42..0.55 ps, DN's mirror chain the larger part); the VCO is 0.11..0.19 ps (the loop takes it out below
about 1 MHz). The architecture's budget for comparison: ΣΔ 1.5, VCO 0.7, CP and bias 0.7, filter 0.3,
reference 0.3 ps. The bench's wall and core times (`/usr/bin/time`) are those of the whole model bench; the
budget in it costs a few seconds (16 `.noise` analyses in the pump deck and one Python run).

### The plot

`doc/plots/pn_by_source.png`: phase noise at I by source at tt's highest Icp x gain lock (channel 18
receive), from the model bench's run at tt on 6a7e8cb (its locks.txt, pump_noise.txt and vco_noise.txt,
copied from the run folder to build/pn-logs; the reset pulse and the filter as that run printed them):

    PYTHONPATH=MPL python3 model/noise_budget.py --corner tt --locks build/pn-logs/locks.txt \
        --pump build/pn-logs/pump_noise.txt --vco build/pn-logs/vco_noise.txt --t-rst 2.701e-10 --temp 27 \
        --r2 17996.7 --c2 5.94809e-11 --c1 3.01446e-12 --r3 5000.79 --c3 1.50711e-12 --plot doc/plots/pn_by_source.png

(matplotlib installed outside the repository for the plot only: `python3 -m pip install --target
MPL matplotlib`, MPL a folder outside it.)
