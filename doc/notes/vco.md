# Oscillator area: coil, lc_vco, amp_reader (first cut)

Figures below are schematic figures at tt (1.80 V, 27 C), netlists `build/cells/{coil,lc_vco,amp_reader}.sp`
from the xschem leaves, each with the command that made it.

## Blocks as built

- **coil** (`xschem/coil/coil_pi.sch`): L 1.2 nH A-B in series with 3.68 ohm, 40 fF from each end to VSS.
- **lc_vco** (`xschem/lc_vco/`): `lc_vco_core` nfet_01v8_lvt 40/0.3 and pfet_01v8_lvt 64/0.35 cross-coupled
  pairs; `lc_vco_amp` 6-bit res_high_po arrays (2200/2^i ohm a bit, each side) with pfet switches above and
  nfet switches below, AMP 0 = no current; `lc_vco_bank` 4-bit binary MIM bank (unit 3.98 x 3.98 um each
  side, nfet switch 16 um a unit, weak pfet pull-up 0.42/1 a unit), switch closed when the BAND bit is 0, so
  the frequency rises with BAND (15 = highest band); fixed MIM 15.1 x 15.1 across the tank;
  `lc_vco_var` three AC-coupled cap_var_lvt slices (W 5 L 0.18 VM 3, 160 fF coupling, gates fed through
  46k from a ladder at 0.75 / 1.20 / 1.65 V, wells on VTUNE).
- **amp_reader** (`xschem/amp_reader/`): `amp_reader_det` lvt followers 8/0.15 on OUTP/OUTN into 200 fF
  (30 uA sink), 5k-200 fF low-pass to ENVS; reference = 1/16 replica of the core (lvt diodes) on 16x
  replica arrays under the same AMP code (CMR), an equal follower, and 2.8k carrying 70 uA + TGT x 5 uA
  (TGT 7 adds 80 uA, which starves the follower: REF above any envelope); `amp_reader_cmp` pfet-input
  StrongARM clocked by NAND(CLK, DET_EN), NOR SR latch. AMP_HI = 1 when the swing is above the target.
  DET_EN = 0 opens the bias, the replica and the comparator clock.

## Figures at tt

Run `signoff sim signoff/katydid.toml coil --corner tt` (bench benches/coil.sp, schematic):
q_488 = 9.9985, l_nh = 1.2.

Run `signoff sim signoff/katydid.toml vco --corner tt` (command bench benches/vco.tcl; coil + lc_vco +
amp_reader with DET_EN = 0 + 40 fF a side of divider load; schematic; 7 min 39 s of one core, `time`):

| figure | value | target |
|---|---|---|
| f_min_ghz (band 0, VTUNE 0.4) | 4.5742 | <= 4.78 (spec), 4.58 (plan) |
| f_max_ghz (band 15, VTUNE 1.4) | 5.2790 | >= 4.98 (spec), 5.18 (plan) |
| overlap (15 pairs) | 0.594..0.605 | >= 0.3334 (spec), 0.67 (plan) |
| vpp (32: each band at its own code, VTUNE 0.4 and 1.4) | 1.110..1.409 | 1.0..1.4 |
| kvco_max_mhz_per_v / kvco_min_mhz_per_v (at the VCO, 0.25 V steps) | 120.6 / 82.0 | <= 120 |
| cal_code (band 7, VTUNE 0.9, least code with Vpp >= 1.2) | 30 (vpp_cal 1.201) | |
| band_cal_code (bands 0..15) | 39 38 36 35 34 32 31 30 29 28 27 26 25 24 24 23 | |
| amp_start_code / vpp_amp_start | 40 / 1.511 | >= 1.0 |
| f_amp_start_ghz / f_cal_ghz / push_mhz | 4.8618 / 4.8694 / -7.57 | |
| det_shift_mhz (DET_EN 1 minus 0, band 7) | -2.19 | |
| idd_ma (lc_vco supply, band 7, code 30) | 1.637 | ~1.8 |

Band table printed by that run (f in GHz; Vpp at the window ends; the band's code):

```
# band  f(GHz) at VTUNE 0.4 0.65 0.9 1.15 1.4  |  Vpp at 0.4 / 1.4 V | AMP code  (DET_EN 0)
#  0  4.5742 4.5947 4.6152 4.6360 4.6569  |  1.129 1.281 | 39
#  1  4.6070 4.6279 4.6489 4.6701 4.6915  |  1.139 1.294 | 38
#  2  4.6406 4.6622 4.6836 4.7055 4.7274  |  1.119 1.276 | 36
#  3  4.6750 4.6970 4.7190 4.7412 4.7636  |  1.128 1.288 | 35
#  4  4.7102 4.7326 4.7552 4.7779 4.8008  |  1.136 1.300 | 34
#  5  4.7462 4.7694 4.7925 4.8159 4.8395  |  1.110 1.277 | 32
#  6  4.7830 4.8067 4.8304 4.8544 4.8785  |  1.119 1.290 | 31
#  7  4.8208 4.8451 4.8694 4.8939 4.9186  |  1.125 1.300 | 30
#  8  4.8595 4.8844 4.9093 4.9344 4.9597  |  1.130 1.308 | 29
#  9  4.8993 4.9248 4.9504 4.9761 5.0020  |  1.135 1.317 | 28
# 10  4.9401 4.9661 4.9924 5.0188 5.0453  |  1.140 1.327 | 27
# 11  4.9819 5.0087 5.0357 5.0627 5.0898  |  1.144 1.335 | 26
# 12  5.0249 5.0524 5.0802 5.1078 5.1357  |  1.147 1.342 | 25
# 13  5.0691 5.0974 5.1259 5.1543 5.1829  |  1.149 1.350 | 24
# 14  5.1143 5.1427 5.1720 5.2006 5.2293  |  1.200 1.403 | 24
# 15  5.1609 5.1902 5.2203 5.2497 5.2790  |  1.201 1.409 | 23
```

Lock point for channel 26 transmit (4.960 GHz): band 9 at VTUNE about 0.99 V (interpolated between 0.9 and
1.15 V of the table), gain there 103 MHz/V at the VCO (51 MHz/V at I). Band 10 reaches it at about 0.59 V.

Run `signoff sim signoff/katydid.toml amp --corner tt` (deck benches/amp_reader.sp; band 7, VTUNE 0.9,
TGT 3 = 1.2 Vpp; schematic): vpp_below = 0.754 (AMP 20) -> amp_hi_below = 0; vpp_above = 1.397 (AMP 36) ->
amp_hi_above = 1; i_on_ua = 213.0 (detector supply, DET_EN 1); i_off_ua = 0.0093 (DET_EN 0).

A 20 ns transient of the VCO (band 7, AMP 30, coil, amp_reader off, 40 fF loads, trap at 4 ps, one ngspice
thread) takes 11.0 s of wall time on this machine (ngspice -b of a copy of the bench's deck with tran 20n).

Not yet met or not yet done:
- vpp at VTUNE 1.4 reads 1.403 (band 14) and 1.409 (band 15), above the 1.4 V limit; the swing rises by
  about 0.17 V from VTUNE 0.4 to 1.4 at every band (the varactor's loss falls as it leaves accumulation).
  A calibration target of 1.15 Vpp, or a flatter varactor Q, would bring the ends inside 1.0..1.4.
- kvco_max 120.6 MHz/V at band 15 is 0.5 % above the 120 MHz/V plan line.
- The bench's per-band code is estimated (band-7 code scaled by 1.2 V over the band's Vpp, swing taken as
  proportional to the code), not found by the amp_reader's own search.
- The amp_reader's TGT offsets (0.1 Vpp a step) were set from two runs at band 7 only; its threshold is
  between 0.754 and 1.397 Vpp as checked, not yet trimmed to 1.2 +- 0.05 V.
- No corner other than tt has been run; no plots yet.

## Design failures met

Moved to `doc/design-notes.md`, section 'Oscillator: coil, lc_vco, amp_reader'.
