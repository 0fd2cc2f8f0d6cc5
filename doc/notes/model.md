# Behavioural loop model (model/)

Two decks: the cold start of every LO with the logic (`model/coldstart.sp`, the model bench) and the settle
deck of channel 26 transmit (`model/pll_model.sp`, the loop bench); `tcl/modelbench.tcl` runs the first,
`mk/model.mk` has the make targets.

## The model bench (`signoff sim signoff/katydid.toml model --corner C`, or `make model-bench CORNER=C`)

Transistor runs at the corner, at most two at once:
- **Tank** (`benches/model/tank.sp`): coil, lc_vco, amp_reader, div2 and lo_buf as its input admittance; 10 ns
  from each point's operating point: f over 16 cycles, Vpp, AMP_HI. The amplitude search at band 8; swing
  against AMP at bands 0, 8, 15; 24 tuning points at each band's calibrated code.
- **Pump** (`benches/model/pump.sp`): cpump and bias_gen: Icp at each code, the park, the window thresholds,
  the filter's five values by AC analysis, the pump's `.noise`.
- **PFD** (`benches/model/pfd.sp`) and **dividers** (`loopdecks::dividers`): the reset pulse, REF_DLY, the
  CK_MMD-to-FDIV delay, the first FDIV edge after release.

The model, fitted:

    x = VTUNE - VDD/2,  d = Vpp - 1.2 V,  a = AMP,  b = BAND
    Vpp   = vm(b) (1 - exp(-(a - a0(b)) / ac(b))) (1 + sv x)
    C     = C_b + cv1 x + cv2 x^2 + cv3 x^3 + ka1 d + ka2 d^2 + ka3 d^3 + cdet DET_EN
    f_vco = 1 / (2 pi sqrt(L C)),  L = 1.2 nH

vm, a0, ac fitted at bands 0, 8, 15 and quadratic in b; C_b and the rest by one least-squares fit over every
oscillating point. Detector: AMP_HI when Vpp > vth(TGT), vth3 between the swings that bracket the search's
answer, vth7 from the TGT 7 search or 0.1 V above the largest swing. Pump: Icp = icp0 + icp1 code, UP and DN
(1 +- mm/2), fading over the last 50 mV to the rails; the park as vpark behind rpark. Divider (`model/mmd_div.sv`
and a d_osc at f_I / D): D = 16 + P loaded on each FDIV edge; held, an edge every 12 I cycles; after the
release the first FDIV edge on the N0-th I edge, the I phase the model VCO's own. PFD: two d_dff with the
measured reset; REF_DLY, FDIV_DLY the measured delays. Filter: the measured values.

Cold start: one Icarus image (`model/loop_cosim.sv`) holds the logic (`tb/ctrl_cosim.sv`) and the divider; no
net switches at the I rate; 0.5 ns maximum step, reltol 1e-3 (a time reversal past 0.25 ns fails the run). A
run stops 2 us after LOCK or at 110 us. lock_time_us counts to a true lock only: |REF - DIV| under 1 ns over
the ten REF cycles before LOCK and before the end, VTUNE's mean inside 2/9..7/9 VDD, LOCK still high; a false
or missing lock counts as 110 us. Each LO prints its band-choice line (the lock VTUNE of its band and both
neighbours at its code). At every true lock the noise budget prints jitter_ps (`doc/notes/noise.md`).
amp_error_flag is the amperr bench's (`tcl/amperrbench.tcl`: band 8 on transistors, fitted, the model's TGT 7
cold start to the first calibration's end).

Figures, CI of 670b6b6: lock_time_us 42.87 for all 32 LOs at tt and ff_cold, 26.23..42.87 at ss_hot, each a
true lock; the nearest band in 32 / 32 / 31 LOs; jitter 1.53..1.59 / 1.44..1.57 / 1.31..1.54 ps; amp_error_flag
1. Plot `doc/plots/model_coldstart_cs26tx.png` (ss_hot, that run's deck rerun with a waveform line by
`make model-coldstart-plot CORNER=ss_hot LO=cs26tx RUN=...`).

Planted fault `tests/faults/amp_tgt7_decode.patch`: TGT 7's first decode switch with its gate on VDD, so TGT 7
becomes reachable; amperr reads 0 at every corner (CI of 670b6b6).

## The settle deck (loop bench)

REF a d_osc; PFD two d_dff reset through t_rst; pump i_cp = Icp ((1 + m/2) u k_up - (1 - m/2) d k_dn), the
k terms fading over the last 50 mV to the rails; filter ideal. VCO (`model/vco.va`): f_vco = c0 + c1 (v - 0.9) + c2 (v - 0.9)^2 + c3 (v - 0.9)^3
GHz, V(fi) = f_vco / 2; I edges from a d_osc that integrates phase. Divider (`model/mmd_model.sv`): M = 16 + P,
P = 8 + y from `rtl/mash2.sv`; FRAC, SKIP (MASH clocks before the run) and CNT0 (the counter's start) are
compile-time parameters, so the loop bench starts the model from the transistors' state at its step.

`make model-check` at the example values (c0 4.96 GHz, c1 0.05 GHz/V, Icp 100 uA, the drawn filter, FRAC
838861): vtune_settled 0.9000458 V, pfd_error_model_ns 0.1613511 (offsets on multiples of T_I / 5, the MASH's
pattern at 0.8), locked. `make model-step` against `model/loop_linear.py`: -124.4 / -125.9 mV at 0.5 us,
-53.9 / -55.2 at 1 us, +11.9 / +11.1 at 2 us, +4.7 / +4.1 at 4 us. Plots (`make model-plots`, 2fbae1d):
`doc/plots/model_lock.png`, `doc/plots/model_step.png`.

## Open

- The swing fit is poor at ff_cold at small codes (worst 117 mV); the varactor term is shared by all bands.
- The detector's settling is not modelled (its decision is immediate).
