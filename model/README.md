# model/ -- behavioural loop model

Two decks, both filled by the benches' Tcl:

- `coldstart.sp`: the cold start of one LO with the logic, used by the model bench
  (`tclsh benches/loop.tcl model`, `tcl/modelbench.tcl` and `tcl/modeldecks.tcl`). Its parts:
  `vco_lc.va` (the VCO as its tank's equation, continuous time), `loop_cosim.sv` (one Icarus image for
  d_cosim: the logic through `tb/ctrl_cosim.sv` and the divider `mmd_div.sv`, which takes P and the reset
  from the logic), and XSPICE REF, PFD, detector and window comparator, a B-source pump, the filter.
- `pll_model.sp`: the settle deck of channel 26 transmit used by the loop bench (`tcl/loopdecks.tcl`),
  with the one-band `vco.va` and `mmd_model.sv` (the MASH inside the divider model); the loop bench also
  runs it from the transistors' state at its REF step (`from_state`, below). `make model-check`
  runs it at example values; `make model-step` adds a 1 ns reference step; `make model-plots` makes
  doc/plots/model_lock.png and model_step.png.

Equations, fitted values per corner and results: doc/notes/model.md.

## coldstart.sp parameters (.param lines; the model bench writes each from its fit)

| parameter | unit | meaning |
|---|---|---|
| fref | Hz | reference |
| t_div | s | the divider's delay, I edge to FDIV (a d_buffer on the d_cosim output; d_cosim's own delay is 1 ps) |
| t_dly | s | REF_DLY and FDIV_DLY behind REF and FDIV |
| t_pfd, t_rst | s | PFD flip-flop clock-to-output, reset path delay |
| t_det | s | detector latch delay after DET_CLK |
| vth3, vth7 | V | detector threshold on the swing at TGT 3 and TGT 7 (others: vth3 + 0.1 V a step) |
| icp0, icp1 | A | Icp = icp0 + icp1 x ICP code |
| cp_mm | 1 | (I_up - I_dn) / Icp |
| vcp_lo, vcp_hi | V | pump compliance (each side fades out over its last 50 mV) |
| vpark, rpark | V, ohm | VT_HOLD park: a source behind a resistor on CPOUT |
| vwin_lo, vwin_hi | V | window comparator thresholds on CPOUT (TUNE_LO, TUNE_HI) |
| c1f, r2f, c2f, r3f, c3f | F, ohm | filter: C1 CPOUT-0, R2-C2 CPOUT-0, R3 CPOUT-VTUNE, C3 VTUNE-0 |
| t_after | s | the run stops this long after LOCK (or, in the TGT 7 case, AMP_ERR) rises |
| tstop | s | the run's scheduled end |

The VCO's parameters (`katydid_vco_lc`): `lnh` (nH), `cb_0`..`cb_15` (fF), `cv1..cv3` (fF/V^k), `ka1..ka3`
(fF/V^k), `va` (V), `cdet` (fF), `vc` (V), swing `vm0..vm2`, `a00..a02`, `ac0..ac2`, `sv`; see `vco_lc.va`.

## pll_model.sp parameters

| parameter | unit | meaning |
|---|---|---|
| c0, c1, c2, c3 | GHz, GHz/V, GHz/V^2, GHz/V^3 | f_vco = c0 + c1 (v-0.9) + c2 (v-0.9)^2 + c3 (v-0.9)^3 of the active band, VCO (not I) frequency |
| icp | A | pump current, mean of UP and DN |
| cp_mm | 1 | (I_up - I_dn) / icp |
| t_cp | s | pump switching edge |
| vcp_lo, vcp_hi | V | pump compliance: DN fades out below vcp_lo + 50 mV, UP above vcp_hi - 50 mV |
| c1f, r2f, c2f, r3f, c3f | F, ohm | filter: C1 CPOUT-0, R2-C2 CPOUT-0, R3 CPOUT-VTUNE, C3 VTUNE-0 |
| t_rst | s | PFD reset path delay |
| t_pfd | s | PFD flip-flop clock-to-output |
| t_div | s | divider latency (I edge to FDIV edge) |
| fref | Hz | reference |
| vt0 | V | initial CPOUT, C2 node and VTUNE |
| tstop | s | run length; the figures come from its last 10 REF cycles |
| ref_step, t_step | s | REF delayed by ref_step from the first REF low phase after t_step (0: none) |
| from_state | 1 | 1: a run from a given state, no measures (the loop bench reads the waveforms); 0: settle or step |
| v1_0, v2_0, v3_0 | V | initial CPOUT, C2 node and VTUNE of a run from a state (0: vt0) |
| ref_at, sw_at | s | a run from a state: the first REF rising edge, and the step's switch time in the REF low phase before it (0: as derived from t_div and t_step) |
| sim_args of `mmd_div` | path | `build/model/mmd_FRAC.vvp`, FRAC = round((N - 24) * 2^20); `make build/model/mmd_FRAC.vvp` builds it |
| SKIP, CNT0 of `mmd_model.sv` | 1 | compile-time (`iverilog -Pmmd_model.SKIP=... -Pmmd_model.CNT0=...`): the MASH's clocks before the run and the counter's start, for a run from a state; 0 and 0 give the power-on state |

Figures printed: `vtune_settled`, `v_c1`, `v_c2`, `v_c3` (V), `pfd_error_model_ns`, `div_ref_mean_ns`;
with ref_step > 0 instead `step_time_us`, `step_vtune_pre`, `step_vtune_min_mv`, `step_vtune_max_mv`,
`step_dvtune_{0p5,1,2,4}us_mv`.

`vco_banded.va` is an earlier banded form (per-band cubics, placeholder table); `vco_banded_check.sp`
(`make model-vco-banded`) checks its band selection. The cold start uses `vco_lc.va` instead.
