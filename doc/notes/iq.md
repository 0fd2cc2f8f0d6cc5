# Quadrature: the I/Q measurement, the iq and monitor benches

## The measurement (`tcl/iq.tcl`, tests `tests/cases/iq.test`, `make tcl-tests`)

From the LO lines at the mixer inputs: I = LO_IP - LO_IN, Q = LO_QP - LO_QN, zero crossings interpolated in
the bench's window. T is the mean spacing of I's rising crossings. The rising error of cycle k is
360 (tQ - tI,k) / T - 90 degrees; the falling error likewise. `signed_deg` is the mean of the two averages,
positive when Q is late (a duty error of Q cancels); `error_deg` is its size. Malformed input is refused with a
reason and no figure. The tests use exact lines: Q 4 degrees late and early (error_deg 4, signed -4), duty skews, jitter.

## The benches (`benches/iq.tcl`, deck `benches/iq/lo_chain.sp`)

div2 driven as from the tank (1.2 Vpp differential at 4.88 GHz behind 184 ohm a side, the 18.9 fF wire),
lo_buf through 6 fF wires, 171 fF on each LO line, 24 fF on CK_MMD, the monitor on the lines (off in the iq
bench). Trap, at most 4.1 ps a step. signoff gives the mismatch and the seed.

- `iq`: 10 ns of start-up, then 24 LO cycles; prints error_deg (rows iq_error_mismatch, iq_error_corners),
  error_signed_deg, rise_deg, fall_deg, and div2's own share at its CML outputs (div2_signed_deg).
- `monitor` (`tclsh benches/iq.tcl monitor`): the same deck with the monitor on and its logic in d_cosim, one
  measurement a sample; prints reading_deg = D/8, reading_error_deg (row monitor_accuracy), en_done_ns,
  ripple_mv and the comparator input's p-p. Not in the sign-off run (6.2 core-minutes a sample).

## Figures (extracted div2, schematic lo_buf)

| run | figure |
|---|---|
| iq at tt, ss_hot, ff_cold, no mismatch (CI of 670b6b6) | 0.176, 0.295, 0.123 deg: iq_error_corners met |
| iq at tt, 30 samples (CI of 670b6b6) | worst 1.731 deg (sample 3), 0 of 30 above 2.0: iq_error_mismatch met |
| monitor at tt, 2 samples (140d914) | reading_error 1.16 deg (reading -6.25 against -5.09) and 0.51 (-0.50 against -1.01); 49..79 mV p-p on the averaged node |

Where the error comes
from: `doc/design-notes.md` (I/Q) and `doc/attempts/iq_error_mismatch.md`.
