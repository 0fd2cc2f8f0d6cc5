# Phase noise and the noise budget

Two estimates: the `pn` bench (the VCO's phase noise at 1 MHz, stretch row vco_phase_noise) and
`model/noise_budget.py`, which the model bench runs at every true lock (row jitter).

## The pn bench (`signoff sim signoff/katydid.toml pn --corner C`)

The VCO as the vco bench loads it (coil, lc_vco, amp_reader off, extracted div2, the wiring):

channel 26's band at the calibrated code; the ISF from 48 charge kicks of 10 fC (differential and common, 24
phases each) against a reference run, fitted with four harmonics; `.noise` of lc_vco frozen at 16 bias points
of a cycle (Sparse 1.3); then `model/pn_isf.py`: white part h^2 S plus the coil's loss, upconverted part
(mean of h sqrt(S))^2, L(f) = (W + LF(f)) / (2 (2 pi f)^2), referred to 4.9 GHz.

Not counted: the divider's and detector's noise, the supply, VTUNE. The ISF's rms at tt, 1.339 rad/pC, is
within 1 % of a sine ISF on the tank's charge.

Figures: pn_1mhz_dbc -114.6 / -114.1 / -116.6 at tt / ss_hot / ff_cold (CI of 670b6b6). At ece2c98 (tt): band
12, code 17, 4.9756 GHz, 1.250 Vpp; the coil alone -120.2 dBc/Hz (the tank-loss floor), the white total 4.6 dB
above it; the core's flicker crosses the white part near 10..15 kHz. 2.0..2.2 core-minutes a corner.

## The noise budget (in the model bench)

At each true lock: the linear loop of `model/filter_design.py` with that lock's measured Icp, its gain from
the fitted tank, N, and the corner's measured filter. Sources at I:

- reference: -140 dBc/Hz flat at 100 MHz (an assumption), times N^2 |H|^2;
- pump: its `.noise` with bias_gen at each ICP code, 10 kHz..100 MHz, entering for the share d of the REF
  cycle a leg is on: S_cp = d^2 (S - S_w) + d S_w, S_w at 100 MHz;
- filter resistors: 4kT/R across R2 and R3;
- MASH-2: (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^2 |H|^2;
- VCO: its white and upconverted parts at that lock, at I, through 1/(1 + G).

sigma_phi^2 = 2 int L df over 10 kHz..10 MHz, over 2 pi f_I. The VCO's noise comes from the bench's own runs
(`tcl/vconoise.tcl`, the pn bench's method with 24 kicks of 72 ns): the locks of lowest and highest VCO
frequency anchor a straight line in f, checked at a third lock (within 0.04..0.51 dB, CI of 8411749).

Figures, CI of 670b6b6: jitter_ps 1.53..1.59 (tt), 1.44..1.57 (ss_hot), 1.31..1.54 (ff_cold) over the 32
locks; the VCO at 1 MHz -115.3..-115.6 / -114.5..-115.1 / -116.5..-116.8 dBc/Hz. At each corner's highest Icp x
gain lock (6a7e8cb) the MASH-2 leads (0.94..1.79 ps), then the pump (0.42..0.56), the VCO 0.11..0.18.

Plot `doc/plots/pn_by_source.png` (tt, highest Icp x gain lock, 670b6b6 CI run), from the model bench's run
folder (locks.txt, pump_noise.txt, vco_noise.txt; the reset pulse and filter it printed):

    python3 model/noise_budget.py --corner tt --locks locks.txt --pump pump_noise.txt --vco vco_noise.txt \
        --t-rst T --temp 27 --r2 R2 --c2 C2 --c1 C1 --r3 R3 --c3 C3 --run RUN --plot doc/plots/pn_by_source.png
