# Quadrature: the iq and monitor benches, and the I/Q measurement

## The measurement (`tcl/iq.tcl`, tests `tcl/tests/iq.test`, run by `make tcl-tests`)
From the four LO waveforms at the mixer inputs: I = LO_IP - LO_IN, Q = LO_QP - LO_QN, their zero
crossings linearly interpolated (`meas::crossings_in`), in a window the bench gives.
- T, the measured period: the mean spacing of I's rising crossings in the window.
- Rising error of cycle k: 360 (tQ - tI,k) / T - 90 degrees, tQ the one rising crossing of Q in
  [tI,k, tI,k+1); the falling error likewise on the falling crossings. Each is averaged over the cycles.
- `signed_deg` = the mean of the two averages, positive when Q is late; `error_deg` = its size. A duty
  error of Q moves its two crossings opposite ways and cancels in the mean.
- Refused with a one-line reason and no figure: a value that is not finite, fewer than 4 whole cycles of I,
  a cycle of I or Q more than 2 % off the mean period, an I cycle with no crossing of Q (Q stuck, Q at a
  third of the frequency) or more than one in the same direction, a missing vector or file.
The tests build exact piecewise-linear LO lines (40 ps edges, sampled at every corner, so the crossings are
exact): Q late and early by 4 degrees (second-review case 2: Q 4 degrees early gives error_deg 4 and
signed -4), a duty skew of Q that cancels, a duty of I that Q follows, a seeded 0.3 ps rms edge jitter,
a window; and each refusal.

## The benches (`benches/iq.tcl`, deck `benches/iq/lo_chain.sp`)
One circuit for both benches: div2 driven from the VCO's tank impedance (1.2 Vpp differential at
4.88 GHz, 0.3 V a side about VDD/2, behind 184 ohm a side, with the 18.9 fF VCO-to-divider wire a side),
lo_buf through the top level's 6 fF wires, 171 fF on each LO output (the mixer's 150 fF and 21 fF of LO
line), 24 fF on CK_MMD (wire and the mmd's clock input), and the iq_monitor cell on the four LO lines
(EN = 0 in the iq bench) once it is in the netlist. Integration: trap, at most 1/50 of a VCO period
(4.1 ps). signoff gives the mismatch (the kit's _mm models) and the seed in `$SIGNOFF_HEADER`; the bench
sets neither.
- `iq`: 10 ns of start-up (lo_buf's AC coupling, 100 fF x 51 kohm, and div2's latches), then 24 LO
  cycles (9.8 ns). Prints error_deg (rows iq_error_mismatch and iq_error_corners), error_signed_deg,
  rise_deg, fall_deg, f_lo_ghz, and the same measurement on div2's CML outputs (IP - IN against QP - QN):
  div2_signed_deg, div2_rise_deg, div2_fall_deg, the divider's share.
- `monitor` (`tclsh benches/iq.tcl monitor`): the same deck with the monitor on: REF at 100 MHz (first rising
  edge at 2 ns) on the monitor's CLK and the logic's clock; the logic (tb/iqmon_cosim.sv around
  rtl/iq_mon.sv, compiled by iverilog into the run folder) in d_cosim drives EN, TAP and SEL through
  dac_bridges and takes CMP, CNT_I, CNT_Q through adc_bridges at VDD/2 (1 ps delay). The wrapper's own
  reset and start are shortened (iverilog -P RST_CYC=1, START_AT=1; iq_mon's SETTLE, WIN, WSTART keep
  their defaults): 525 ns, EN rises at 22 ns, DONE at 512 ns. The logic's outputs are read at 520 ns as
  clean levels; DONE low, EN high or
  VALID low at the end is a failure with its reason and no figure. The bench measures the signed error
  at the mixer inputs over the readings' span (EN's rise to DONE's) with tcl/iq.tcl, and prints
  reading_deg = D/8, error_signed_deg, reading_error_deg = |D/8 - signed error| (row monitor_accuracy)
  and flag.
- Settling, from a 27 ns run at tt without mismatch (signed error over 2.1 ns windows): -0.14 deg from
  2 ns, -0.013 deg from 10 ns, below 0.001 deg from 14 ns.
- Step: one sample (tt, seed 2) read 0.5799 deg at the 4.1 ps step and 0.5807 deg at 1 ps.

## Figures
Extracted divider (div2 from `make layout`, Magic's extraction with parasitics "c", as signoff/katydid.toml
sets it), schematic lo_buf; iq_monitor not in the netlist yet.

| run | figure |
|---|---|
| `signoff sim signoff/katydid.toml iq --corner tt,ss_hot,ff_cold --samples 0 -j 2` | error_deg 0.145 at tt, 0.077 at ss_hot, 0.120 at ff_cold (row iq_error_corners met); div2's share -0.042, -0.118, +0.0004 |
| `signoff sim signoff/katydid.toml iq --corner tt --samples 30 -j 2` | error_deg 0.17 .. 4.85 (sample 1), 11 of 30 above 2.0: **iq_error_mismatch not met**; signed sigma 2.21 deg; div2's share sigma 0.68 (-1.38 .. 1.48) |

Schematic divider (before div2's layout key), the same commands: tt 0.0035, ss_hot 0.0088, ff_cold 0.0011;
30 samples 0.076 .. 9.13 (sample 22), 7 of 30 above 2.0, signed sigma 2.57, div2's share sigma 0.53. The
extracted and schematic netlists draw different mismatch for the same seed (other devices, other order), so
the samples do not correspond one to one.

Where the error comes from, and the trials on copies of lo_buf: doc/design-notes.md, "I/Q".

Time: one sample about 3.6 s of ngspice (5..6 s with the script and the waveform's reading); the 30
samples, two at a time, 88 s of wall time (extracted divider).
