# tests

- `cases/`: test inputs the project writes itself. The tcltest files build known-answer signals
  (trapezoid LO lines with set crossings, edge jitter and duty; sampled waveforms for the measurements)
  and check `tcl/meas.tcl` and `tcl/iq.tcl` on them: `make tcl-tests`.
- `faults/`: planted faults, each a patch that signoff's fault stage applies to a copy (`[[fault]]` in
  `signoff/katydid.toml` and `signoff/div2.toml`); the first lines of each say it is a deliberate test bug.
- `fixtures/`: files taken from elsewhere. There are none: every test input is the project's own.
