# Reference spur: the spur bench (row ref_spur)

`tclsh benches/spur.tcl`, bench `spur`, figure `spur.ref_dbc`: at most -40 dBc at I, every corner.
`signoff sim signoff/katydid.toml spur --corner C --out build/out-spur`.

What is simulated: the VCO's gain on transistors (schematic cells, div2 extracted) on `benches/spur/vco.sp`,
the tank and everything on its nets as in `spice/pll_top.spice`; then PFD, cpump, bias_gen and loop_filter on
transistors with their wire loads, closed through a behavioural VCO of the measured gain and an ideal divider
(2 x 24.80, no MASH).

1. **Band and gain** (`loopdecks::lock_point`, shared with the loop bench): calibration at band 8 to within
   5 % of 1.2 Vpp, band search, calibration, verify, five settled tuning points, a cubic; VLOCK is the VTUNE of
   4.960 GHz, KVCO the slope there; ICP the table's code.
2. **Lock phase**: two open-loop runs of six REF cycles (divider 0 and 100 ps behind REF) give the pump's net
   charge a cycle; its zero is the lock's static phase error.
3. **Closed loop** from that phase at VLOCK: 20 REF cycles to settle, 10 measured. Lock: |DIV - REF| under
   1 ns at every edge, the pump's mean current within 1 % of Icp, VTUNE inside the window; else "no lock".
4. **Spur**: VTUNE's harmonics A_k at k x 100 MHz (`meas::harmonic`, drift through the first and last
   period's means removed); at I, 20 log10(KVCO/2 x A_k / (2 k x 100 MHz)) dBc; ref_dbc the largest (k = 1).

Any error, unfinished run or no lock ends the bench with a reason and no figure. Left out: the varactors'
load on VTUNE (the figure is pessimistic by it), the MASH (noise and fractional spurs, in the jitter row).

## Figures

ref_dbc -115.6 / -113.8 / -114.7 at tt / ss_hot / ff_cold (CI of 670b6b6; adf7286: -119.3 / -119.3 / -115.1); the lock point 54.1 / 81.7 / 48.2
ps behind REF (bc14448); 1.9..2.3 core-minutes a corner. By hand at tt: a 10 ps step read 0.7 dB lower, a
40-cycle closed run about 2 dB, against 70 dB of margin.

No pump slip in lock can fail the row by its figure: a +-Icp square wave through the filter's 104.6 / 74.7 /
149.9 ohm at 100 MHz gives at most -48.4 / -54.1 / -42.2 dBc (hand calculation); the slips tried are in
`doc/attempts/spur_fault.md`.
