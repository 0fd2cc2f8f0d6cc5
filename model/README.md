# model/ -- behavioural loop model

`pll_model.sp` is a template deck: fill its `.param` lines and the `mmd_div` .model line, run it from the
repository root. `make model-check` runs it at example values; `make model-step` adds a 1 ns reference
step; `make model-plots` makes doc/plots/model_lock.png and model_step.png.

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
| sim_args of `mmd_div` | path | `build/model/mmd_FRAC.vvp`, FRAC = round((N - 24) * 2^20); `make build/model/mmd_FRAC.vvp` builds it |

Figures printed: `vtune_settled`, `v_c1`, `v_c2`, `v_c3` (V), `pfd_error_model_ns`, `div_ref_mean_ns`;
with ref_step > 0 instead `step_time_us`, `step_vtune_pre`, `step_vtune_min_mv`, `step_vtune_max_mv`,
`step_dvtune_{0p5,1,2,4}us_mv`. Equations and results: doc/notes/model.md.

`vco_banded.va` is the banded form (BAND as a voltage 0..15, coefficients c0_b..c3_b of band b);
`vco_banded_check.sp` (`make model-vco-banded`) checks its band selection.
