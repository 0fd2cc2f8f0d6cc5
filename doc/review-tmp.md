# Review table

One line per finding of the design review of the plan (`../shared/design-review.md`, F1..F12): the test
or run that covers it, and its status. "Covered" stands only where that test or run exists and was run;
"pending" names the issue area that will cover it. All runs named here are at tt on the schematic
netlists.

| id | finding | test or run | status |
|---|---|---|---|
| F1 | band search resolution and one-sided choice | model bench: every channel's chosen band and its VTUNE at lock, every corner; the loop bench already picks the nearer band by measured centre frequency (tcl/loopdecks.tcl, band_search) | pending: logic, model |
| F2 | FDIV counted in the REF domain | rtl bench cases with FDIV a few % above and below REF; flow timed at 8.5 ns | pending: logic, flow |
| F3 | lock detector did not mean lock | model: lock_time counted to a true lock; rtl case where VTUNE rails and LOL steps the band | pending: logic, model |
| F4 | band search at an unnamed amplitude; push after calibration | `vco` bench prints f at AMP_START and at the 1.2 Vpp code (push_mhz -7.57 MHz, band 7), and Vpp with the detector off | covered at tt (`signoff sim signoff/katydid.toml vco --corner tt`); corners pending: corners |
| F5 | filter phase margin and gain spread | `vco` bench prints the gain over every band and the window (82.0..120.6 MHz/V at the VCO); `model/filter_design.py` at the highest and lowest gain (PM 58.5..58.7 deg, doc/design-notes.md) | covered at tt; PM and bandwidth per corner through the model pending: model, corners |
| F6 | sigma-delta noise through the filter | noise budget at each corner's highest-gain lock point | pending: model |
| F7 | band overlap at ss_hot | `vco` bench prints each neighbouring overlap (0.594..0.605 at tt) | covered at tt; ss_hot pending: corners |
| F8 | monitor XOR gate asymmetry | selftest +-1 and +-5 deg rows; monitor_accuracy over the mismatch run | pending: monitor |
| F9 | stuck Q passes the sequence check | selftest_garbled (Q stuck, Q at f/3); a case with I missing | pending: monitor |
| F10 | unreachable amplitude target could not be set | amp_reader has TGT code 7 above any reachable swing (`amp` bench); amp_error_flag through the model at every corner | pending: model, logic |
| F11 | bench cost | each bench's time at tt below; the CI log's total | covered (times below) |
| F12 | LO buffer power | power_locked at tt (loop bench); its stretch row at every corner | covered at tt; corners pending: corners |

## Bench times at tt (F11)

Measured with `signoff sim signoff/katydid.toml BENCH --corner tt` on this machine, one ngspice thread a run,
so wall time equals core time.

| bench | time at tt | run |
|---|---|---|
| loop | 10.6 min alone; 13.1 min beside a whole CI run; 17.5 min at ff_cold, where the verify step adds a band and a tuning run (band search 4 x 30..40 s, tuning 64 s, dividers 31 s, model settle 5 s, transistor loop 460..506 s) | `signoff sim signoff/katydid.toml loop --corner tt` |
| vco | 7.7 min | `signoff sim signoff/katydid.toml vco --corner tt` |
| amp | 43 s | `signoff sim signoff/katydid.toml amp --corner tt` |
| mmd | about 2.5 min | `signoff sim signoff/katydid.toml mmd --corner tt` |
| cpump | 2.0 min | `signoff sim signoff/katydid.toml cpump --corner tt` |
| pfd | 1.7 min | `signoff sim signoff/katydid.toml pfd --corner tt` |
| lobuf | 2.8 s | `signoff sim signoff/katydid.toml lobuf --corner tt` |
| div2 | 1.9 s (both fin) | `signoff sim signoff/katydid.toml div2 --corner tt` |
| coil, filter, bias | 1.3, 1.2, 1.3 s | `signoff sim signoff/katydid.toml BENCH --corner tt` |
| rtl | about 20 s | `make -s rtl-tests` |

The whole `.ci/run` in a clean clone took 17.7 min of wall time and 69 core-minutes (`time bash .ci/run` with an empty HOME,
2026-12-21), of which `signoff run` took 17.3 min (its spec check: 1040 s): it runs the loop and vco benches at three corners and the
div2 bench at three corners and two frequencies side by side. Only benches that a row names run in
`signoff run`; the other block benches run with `signoff sim`.

