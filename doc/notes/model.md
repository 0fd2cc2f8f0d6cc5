# Behavioural loop model (model/)

Files: `model/vco.va`, `model/mmd_model.sv`, `model/pll_model.sp` (template deck), `model/loop_linear.py`,
`model/plot_model.py`, `mk/model.mk`; the MASH is `rtl/mash2.sv`.

## What the model computes

REF, 100 MHz: XSPICE `d_osc` with a constant frequency; its first rising edge is placed at
`ref_t0 = 23.5 / f_I0 + t_div`, the first FDIV edge expected at lock, `f_I0 = c0/2`.

PFD: two `d_dff` (D = 1, clocked by REF and FDIV, clock-to-output `t_pfd`), reset by AND(UP, DN) through
`t_rst` (rise delay of the AND). Every XSPICE delay is set in the deck (none is left at its 1 ns default).

Pump, from the UP/DN levels u, d in 0..1 (`dac_bridge`, edges `t_cp`):

    i_cp = Icp * ((1 + m/2) * u * k_up - (1 - m/2) * d * k_dn)        m = cp_mm, current into CPOUT
    k_up = clamp((vcp_hi - V(CPOUT)) / 50 mV, 0, 1),  k_dn = clamp((V(CPOUT) - vcp_lo) / 50 mV, 0, 1)

(the k terms are the pump's compliance, 1 between vcp_lo + 50 mV and vcp_hi - 50 mV: a loop that cannot
reach its frequency rails VTUNE near vcp_hi or vcp_lo instead of at an unphysical voltage).

Filter, ideal elements: C1 CPOUT-0, R2-C2 CPOUT-0, R3 CPOUT-VTUNE, C3 VTUNE-0.

VCO (`model/vco.va`, OpenVAF, continuous time only):

    f_vco = c0 + c1 (v - 0.9) + c2 (v - 0.9)^2 + c3 (v - 0.9)^3      [GHz], v = V(VTUNE), floor 0.1 GHz
    V(fi) = f_vco / 2                                                 [V], 1 V per GHz of the I rate

I edges: `d_osc` on V(fi) with the line 1 GHz/V (1 Hz at 0 V so the first DC pass is legal). `d_osc`
integrates phase, `phi += f * (t_n - t_(n-1))`, and schedules each edge from the phase left to the next
half cycle, so an edge time does not depend on the analog step.

Divider (`model/mmd_model.sv` through `d_cosim`, Icarus, one input vector `ck[0:0]`, one output vector
`fdiv[0:0]`): a counter of I rising edges with modulus

    M = 16 + P,  P = 8 + y,  y = mash2(clk = FDIV, frac = FRAC)  =>  M = 24 + y in 23..26

loaded on the I edge that ends a cycle (the y from the previous FDIV rising edge); FDIV rises on that edge
and falls 12 I cycles later; `d_cosim delay = t_div` is the divider latency. The mean of M is
24 + FRAC/2^20 (plus the MASH dither's 4.8e-7). FRAC is a compile-time parameter of the .vvp
(`iverilog -Pmmd_model.FRAC=...`), so each channel has its own `build/model/mmd_FRAC.vvp`.

Figures, from the last 10 REF rising edges before `tstop - 2 ns` (edge probes are equal `dac_bridge`s,
crossing at 0.5):

    pfd_error_model_ns = max_k |t_FDIV,k - t_REF,k|       div_ref_mean_ns = mean_k (t_FDIV,k - t_REF,k)
    vtune_settled      = mean of V(VTUNE) over those 10 cycles
    v_c1, v_c2, v_c3   = V(CPOUT), V(C2 node), V(VTUNE) 1 ns before the last of those REF edges (pump idle)

With `ref_step > 0` (REF delayed by `ref_step` from the first REF low phase after `t_step`) the deck prints
instead `step_time_us` (the switch instant), `step_vtune_pre` (V(VTUNE) mean over the 1 us before it),
`step_vtune_min_mv`, `step_vtune_max_mv` (instantaneous, ripple included) and `step_dvtune_Xus_mv`
(V(VTUNE) mean over one REF cycle from X us after the step, minus `step_vtune_pre`).

## Runs and results (example values: c0 4.96 GHz, c1 0.05 GHz/V, c2 = c3 = 0, Icp 100 uA, R2 18k,
C2 60p, C1 3p, R3 5k, C3 1.5p, t_rst 0.3 ns, t_div 0.5 ns, VTUNE from 0.85 V, tstop 16 us, FRAC 838861)

`make model-check` (ngspice-45, one thread; 2.3..2.9 s user + 2.8..3.5 s system, 5..7.5 s wall on the
shared machine):

    vtune_settled = 9.000458e-01
    v_c1 = 8.984922e-01
    v_c2 = 8.999522e-01
    v_c3 = 8.984168e-01
    pfd_error_model_ns = 1.613511e-01
    div_ref_mean_ns = 2.506001e-04
    model-check: locked

The FDIV-REF offsets over the last 10 cycles are 0, ±80.6 and ±161 ps: multiples of T_I/5, the phase
pattern of the MASH at frac = 0.8 = 4/5. The same run to 24 us gives vtune_settled 0.900036 V (0.01 mV
from the 16 us value) and pfd_error_model_ns 0.161. With cp_mm = 0.05: div_ref_mean_ns = -0.0171
(FDIV leads so that the 5 % stronger UP during the 0.3 ns overlap is cancelled; -0.015 ns by hand).
With c0 = 4.70 GHz (the loop cannot reach 4.96 GHz) VTUNE rails at 1.695 V and the deck prints
pfd_error_model_ns = 2.32, which `make model-check` reports as not locked.

`make model-step` (ref_step = 1 ns, switch at 8.018 us; 3.6 s user, 4.5 s system) against `python3 model/loop_linear.py`
(continuous-time loop, same values, Kvco,I = 25 MHz/V, N = 24.8):

| VTUNE change after the step | model (mean over a REF cycle) | linear |
|---|---|---|
| 0.5 us | -124.4 mV | -125.9 mV |
| 1 us | -53.9 mV | -55.2 mV |
| 2 us | +11.9 mV | +11.1 mV |
| 4 us | +4.7 mV | +4.1 mV |
| minimum | -158.9 mV (instantaneous, ripple included) | -155.2 mV at 0.24 us |

`loop_linear.py` at these values: crossover 0.297 MHz, phase margin 54.8 deg, closed-loop -3 dB 0.454 MHz,
peak 2.7 dB; at Kvco,I 60 MHz/V and N 24.4 it gives 0.641 MHz, 58.5 deg, 1.041 MHz, 1.6 dB, the figures of
the architecture's filter line.

Plots (`make model-plots`): `doc/plots/model_lock.png` (settle at the example values),
`doc/plots/model_step.png` (REF-cycle mean of VTUNE around the 1 ns step).

The settle starts with a dip of VTUNE to 0.76 V: the first FDIV cycles run at modulus 24 (the power-on
modulus, then the MASH's y = 0 out of reset) against a mean of 24.8, so FDIV runs ahead by about 1 ns
before the loop pulls it back. From 6 us on
VTUNE stays within 3 mV of 0.90 V; the steps of the ripple band at 7.7 and 13.4 us are the dither changing
the MASH's 5-cycle pattern (the REF-cycle mean in the step plot moves by under 1 mV there).

## Design failures met

Moved to `doc/design-notes.md`, section 'Behavioural loop model'.

## Banded VCO

`model/vco_banded.va` (`katydid_vco_fv_banded vtune band fi`): the band code b = round(V(band)) clamped to
0..15 selects one cubic `c0_b + c1_b (v - v0) + c2_b (v - v0)^2 + c3_b (v - v0)^3` (OpenVAF has no array
parameters, so the 64 coefficients are named cK_b). Its defaults are a placeholder plan (5.18 GHz at code 0,
-40 MHz a code, 50 MHz/V), not a fit. `make model-vco-banded` (DC sweep, ngspice-45) printed f_I at 0.9 V
2.590, 2.450, 2.290 GHz and 0.025 GHz over 0.4..1.4 V on bands 0, 7, 15, as the table gives.
The template deck still uses the one-band `vco.va`.

## Not done yet

- No AMP input (amplitude push) in either VCO model.
- The template runs the one-band VCO; the banded one is not yet in a loop deck.
- The run of 100 us cold start (band search, calibration) needs the logic and a banded VCO.
