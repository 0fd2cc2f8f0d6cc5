# Behavioural loop model (model/)

Two decks. The cold start of every LO with the logic (`model/coldstart.sp`, the model bench) and the settle
deck of channel 26 transmit (`model/pll_model.sp`, the loop bench). Files: `model/vco_lc.va`,
`model/loop_cosim.sv`, `model/mmd_div.sv`, `model/coldstart.sp`, `tcl/modelbench.tcl`, `tcl/modeldecks.tcl`,
`benches/model/tank.sp`, `benches/model/pump.sp` (cold start); `model/vco.va`, `model/mmd_model.sv`,
`model/pll_model.sp`, `model/loop_linear.py`, `model/plot_model.py` (settle deck); `mk/model.mk`.

## The model bench: blocks on transistors, the fit, the cold start

`signoff sim signoff/katydid.toml model --corner CORNER --out build/out-model-CORNER` (or
`make model-bench CORNER=...`) runs `tclsh benches/loop.tcl model`, which is `modelbench::main`.

### 1. Transistor runs (at the corner signoff gives; `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`)

All runs are ngspice decks written into the bench's folder, one folder and one thread a run, at most two
at once (`modeldecks::run_all`).

- **Tank** (`benches/model/tank.sp`): coil + lc_vco + amp_reader + div2 + lo_buf + 4 x 150 fF, the load the
  tank sees in `pll_top` (the MMD hangs on CK_MMD). One 10 ns transient a point from that point's own
  operating point and a 2 mA kick; f over 16 cycles from 5.2 ns, Vpp over 8..10 ns, AMP_HI after the
  comparator decisions at 7.7 and 9.7 ns (DET_CLK 2 ns period). On the first-cut VCO at tt, band 8, AMP 40,
  VTUNE 0.9 V, this deck gave 4.9283 GHz and the loop bench's whole chain deck (`benches/loop/chain.sp`)
  4.9284 GHz, in a third of the time.
  - the logic's amplitude search (MSB first, keep a bit while AMP_HI = 0) on the transistor detector at
    band 8, TGT 3, VTUNE parked at VDD/2: six runs in turn;
  - swing and f against AMP at bands 0, 8 and 15, DET_EN 1: AMP 16, 24, 32, 40, 48 at TGT 3 and 63 at
    TGT 7 (band 8: 16, 40, 48 and 63 beside the search's own codes); where code 63 reads AMP_HI = 1 at
    TGT 7, the search is run at TGT 7 too;
  - every band at the code the search would pick there (from the swing fit and the TGT 3 threshold),
    DET_EN 0, VTUNE at 2/9, 1/2 and 7/9 VDD (band 8 also at the quarter points).
- **Pump** (`benches/model/pump.sp`): cpump + bias_gen, operating points with CPOUT held at VDD/2: UP, then
  DN, at each ICP code; VT_HOLD with CPOUT 0.1 V either side (the park's source and resistance); a DC
  sweep of CPOUT for the TUNE_LO and TUNE_HI thresholds.
- **PFD** (`benches/model/pfd.sp`): the pfd cell, its ports read from the netlist's `.subckt` line, REF and
  FDIV rising together every 10 ns (50 ps edges), 20 fF on each output: UP's pulse width (the reset path)
  and REF_DLY's (and FDIV_DLY's) delay at VDD/2.
- **Dividers**: `loopdecks::dividers` (div2 + lo_buf + mmd from an ideal 4.96 GHz sine): the delay from
  CK_MMD to FDIV and the first FDIV edge after release, in a child tclsh beside the tank runs.

### 2. The model and its fit

VCO (`model/vco_lc.va`, continuous time; an XSPICE d_osc makes the I edges from V(fi)):

    x     = VTUNE - VDD/2,   b = BAND,   a = AMP
    Vpp   = vm(b) (1 - exp(-(a - a0(b)) / ac(b))) (1 + sv x)      (0 for a <= a0(b))
    C     = C_b + cv1 x + cv2 x^2 + cv3 x^3 + ka1 d + ka2 d^2 + ka3 d^3 + cdet DET_EN,   d = Vpp - 1.2 V
    f_vco = 1 / (2 pi sqrt(L C)),   L = 1.2 nH (the coil)

- vm, a0, ac: fitted at bands 0, 8, 15 (a grid on a0 and ac, vm by least squares), each a quadratic in b
  through the three; sv from the tuning runs (the mean over bands of dVpp/dVTUNE / Vpp at the centre).
- C_b (16), cv1..cv3, ka1..ka3, cdet: one linear least-squares fit of C = 1/((2 pi f)^2 L) over every
  oscillating point (Vpp above 0.1 V) with its measured Vpp. The bench then reports the model (with its
  own swing) against every point.
- Detector: AMP_HI, latched on DET_CLK while DET_EN, is 1 when the model's Vpp is above vth(TGT). vth3
  is the middle of the two swings that bracket the search's answer; vth7 likewise from the TGT 7 search,
  or, where code 63 reads AMP_HI = 0 in every band measured, 0.1 V above the largest of those swings.
  Other TGT codes: vth3 + 0.1 V a step (design value; the logic uses 3 and 7).
- Pump: Icp = icp0 + icp1 code (least squares over the 8 codes), UP (1 + mm/2), DN (1 - mm/2), each fading
  out over the last 50 mV to the rails; on with CP_EN and not VT_HOLD. The park: vpark behind rpark.
  Window comparator on CPOUT at the measured thresholds, off with CP_EN = 0.
- Divider (`model/mmd_div.sv`): modulus 16 + P from the logic, loaded at each cycle's end; in reset (the
  logic's MMD_RSTN) cleared; the first FDIV edge on the N0-th I edge after release, N0 = round((first-edge
  time - CK_MMD-to-FDIV delay) x f_I at 4.96 GHz); a d_buffer after d_cosim gives the CK_MMD-to-FDIV delay.
- PFD: two d_dff (10 ps) reset through an AND whose delay makes up the measured reset pulse; REF_DLY and
  FDIV_DLY behind REF and FDIV by the measured delays (FDIV_DLY taken equal to REF_DLY while the cell has
  no FDIV_DLY port).
- Filter: C1 3 pF, R2 18 kohm, C2 60 pF, R3 5 kohm, C3 1.5 pF (loop_filter's drawn values, nominal).

### 3. The cold start

`model/loop_cosim.sv` is one Icarus image (ngspice runs a single `ivlng` instance a deck) holding the logic
through `tb/ctrl_cosim.sv` (CHAN, TX, TGT written after reset, then EN) and the divider. The deck starts
with the filter's capacitors at 0 V. A run stops 2 us after LOCK rises (the TGT 7 case: after AMP_ERR
rises) or at 110 us. The lock time is from BIAS_EN rising (EN) to LOCK rising, counted only to a true
lock: |REF - DIV| under 1 ns over the ten REF cycles before LOCK and the ten before the run's end, the mean
VTUNE over each inside 2/9..7/9 VDD, and LOCK still high at the end. A false lock or no lock prints a line
saying so and counts as the scheduled end, 110 us (above the 100 us limit). `amp_error_flag` is AMP_ERR at
the end of the TGT 7 cold start (channel 26 transmit). The loop's phase margin, crossover and peaking are
printed at the highest and lowest Icp x gain over the 32 locks (gain from the model at each lock point,
Icp from the logic's table code at lock; `model/filter_design.py`).

@RESULTS@

## The settle deck (loop bench)

### What the settle deck computes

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

### Runs and results (example values: c0 4.96 GHz, c1 0.05 GHz/V, c2 = c3 = 0, Icp 100 uA, R2 18k,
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
