# Attempts: a planted circuit fault for ref_spur (spur-fault)

The project owes a second planted circuit fault, one that turns ref_spur (spur.ref_dbc at most -40 dBc, every
corner) from met into failing: a slip a designer could make, applied to a copy, after which the spur bench
still finds lock and prints a figure above -40 dBc at tt, ss_hot and ff_cold. A slip that stops the loop
locking ends the bench with no figure, which signoff reports as an error, not a catch.

The bench (`benches/spur.tcl`, doc/notes/spur.md) calls it lock when, over cycles 21..30 of the closed run,
|DIV - REF| stays under 1 ns at every REF edge, the pump's mean current is within 1 % of Icp and VTUNE's mean
is inside the window. The spur at I is 20 log10(KVCO/2 x A1 / 200 MHz), A1 VTUNE's ripple at 100 MHz: -40 dBc
needs about 39 mV at tt, 44 mV at ss_hot and 40 mV at ff_cold. Clean, the bench reads -115.4, -125.0 and
-110.2 dBc (6.6, 2.5 and 12.4 uV; doc/notes/spur.md).

Runs: `/usr/bin/time -v signoff sim signoff/katydid.toml spur --corner C` in a copy of the named commit
(`git archive COMMIT | tar -x`, the patch applied with `patch -p1`, then `make netlists layout`). Core-minutes
are user + system. "Debug" rows are ngspice runs by hand on copies of the bench's own tt decks of d81d4d3
(its header, VLOCK 0.7048 V, KVCO 102.3 MHz/V, ICP code 2), the open runs at 0 and -100 ps, the lock point
from the line through them and the closed run from there, read as the bench reads them; on the clean cells
they give the bench's figures to the digit (-115.4 dBc, lock point -54.1 ps).

## Where a slip can take the figure (hand calculation, not a run)
Two factors set A1: the 100 MHz part of the current the pump puts into the filter, and the filter's
transimpedance from CPOUT's current to VTUNE at 100 MHz (filter bench values of doc/notes/pump.md, 3 fF and
about 60 fF of pump on CPOUT, 18 fF on VTUNE).

- **The pump's current.** In lock the pump's charge a cycle is zero. Pulses at the REF edge that cancel each
  other within the edge give little at 100 MHz (the clean 6.6 uV is 63 nA through the filter). The most a
  locked pump can give is a steady leak inside the pump, balanced by one extra pulse at the edge: the
  fundamental is then about twice the leak. The lock test bounds the leak: the balancing pulse is the
  divider's offset, under 1 ns, so the leak is under about a tenth of Icp, and the figure under -64.7 dBc at
  tt, -70.4 at ss_hot and -58.5 at ff_cold through the drawn filter. (A +-Icp square wave, which no locked
  loop makes, gives -48.6 / -54.3 / -42.4 dBc.)
- **The filter.** A single label slip in `xschem/loop_filter/loop_filter_rc.sch` that keeps a stable loop
  raises the transimpedance at most about ten times:

| slip | \|Z\| at 100 MHz, tt / ss_hot / ff_cold | phase margin, tt |
|---|---|---|
| none (as drawn) | 103 / 74 / 147 ohm | 58.4 deg |
| C1's lower plate on VTUNE (C1 across R3) | 977 / 879 / 1091 ohm | 68.9 deg |
| C1's upper plate on VSS (no C1) | 787 / 702 / 887 ohm | 68.9 deg |
| C3's upper plate on VSS (no third pole) | 513 / 458 / 579 ohm | 64.9 deg |
| C3's upper plate on CPOUT | 345 / 308 / 390 ohm | 59.9 deg |
| C1's upper plate on VTUNE | 269 / 239 / 304 ohm | 55.9 deg |

  Slips of R2 or C2 (R2 open or shorted, C2 off R2) leave no zero in the loop, which then does not settle;
  a filter that conducts to VSS needs a steady pump current, which the lock test refuses (by hand, not run).

So a filter slip alone moves the clean figure by about 20 dB (to near -96 dBc at tt), and a pump slip alone
reaches about -65 dBc at tt and -58 dBc at ff_cold at most. Even both at once (a leak of a tenth of Icp
through C1 across R3) give about -45 dBc at tt. The two attempts below are the strongest of each kind.

## 1. PARK and PARKB swapped at the window block (earlier attempt, doc/notes/spur.md)
- Slip: `spice/cpump.spice`, `xwin CPOUT PB NB ENB PARKB PARK ...`: the park's 5 kohm source at VDD/2 and its
  transmission gate conduct while the pump runs.
- Analysis: a leak into CPOUT of (VDD/2 - VTUNE) / 5 kohm, the largest leak a single slip in the pump gives,
  but set by VLOCK: about 39 uA at tt (35 % of Icp).
- Runs (figures as recorded in doc/notes/spur.md): tt on a copy with the patch, the bench as at 6047ebf (the
  notes do not name the copy's commit); ss_hot and ff_cold on a copy of 4b037e6.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| open loop: pump charge a cycle at 0 / -100 ps | +102.457 / +107.613 fC | | |
| lock point (the line's zero) | divider 1987 ps ahead of REF | | |
| closed, DIV - REF | -2130.5..-2082.1 ps | 2.2 ns behind | -0.73 ns |
| the pump's mean current | +1.0902 uA (still pulling) | -1.37 uA | |
| VTUNE against VLOCK | 26 mV off | 36 mV below | |
| ref_dbc or the end | "no lock: \|DIV - REF\| reaches 2.130 ns" | "no lock: \|DIV - REF\| reaches 2.216 ns" | -60.98 dBc (3.59 mV at 100 MHz), met |
| wall; user + system | 104.0 s; 122.6 s | 107.4 s; 128.4 s | 104.5 s; 123.5 s |

- Conclusion: no lock at tt and ss_hot (an error in signoff's fault stage, not a catch); where it locks
  (ff_cold) the figure is met by 21 dB. Not a fault. (Beside it, the replica amplifier's input on DUM,
  `xamp DUM DUM ...`, was tried by hand at tt: -117.2 dBc against -115.4.)

## 2. C1's lower plate on VTUNE (the filter's strongest slip)
- Slip: `xschem/loop_filter/loop_filter_rc.sch`, C1's lower pin labelled VTUNE instead of VSS, so C1 sits
  across R3 and CPOUT has no capacitor of its own to VSS:

      -C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
      +C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VTUNE}

  (the patch also marks C1's comment line as the deliberate test bug).
- Analysis: the largest transimpedance of the filter slips above (9.5 times at tt, 12 at ss_hot, 7.4 at
  ff_cold) with the loop still stable (phase margin 69 deg); expected about -96 dBc at tt.
- Run: tt on a copy of d81d4d3 with the patch; beside it the clean d81d4d3 at tt.

| figure | clean, tt | C1 across R3, tt |
|---|---|---|
| band, code; VLOCK; KVCO at the VCO; ICP code | 12, 16; 0.7048 V; 102.3 MHz/V; 2 | the same |
| open loop: pump charge a cycle at 0 / -100 ps | -7.357 / +6.238 fC | -7.254 / +5.973 fC |
| lock point | divider 54.1 ps behind REF | 54.8 ps behind |
| closed, cycles 21..30: DIV - REF | +51.3..+52.3 ps | +51.9..+52.7 ps |
| the pump's mean current | +0.0155 uA | +0.0120 uA |
| VTUNE mean against VLOCK; p-p | +0.54 mV; 0.181 mV | +0.40 mV; 3.440 mV |
| VTUNE at 100 / 200 / 300 / 400 / 500 MHz | 6.627 / 3.181 / 2.085 / 1.554 / 1.264 uV | 60.064 / 57.689 / 57.471 / 57.335 / 57.565 uV |
| **ref_dbc** | **-115.418** | **-96.271** (met) |
| wall; user + system | 113.3 s; 134.0 s (2.23 core-minutes) | 116.7 s; 140.7 s (2.35 core-minutes) |

- Conclusion: the loop locks as before and the spur rises by 19.1 dB, as the transimpedance said; the
  harmonics are now flat (C1 carries the pump's edges straight onto VTUNE), the largest still k = 1. Met by
  56 dB at tt, so ss_hot and ff_cold were not run. Not a fault.

## 3. RD3's lower end on CPOUT (the pump's strongest slip that keeps lock)
- Slip: `xschem/cpump/cpump_win.sch`, the lower pin of the window divider's unit RD3 labelled CPOUT instead of
  TL (the 2/9 tap):

      -C {devices/lab_pin.sym} 300 280 0 0 {name=l24 lab=TL}
      +C {devices/lab_pin.sym} 300 280 0 0 {name=l24 lab=CPOUT}

  The seven upper units (140 kohm at tt) then run from the divider's supply switch into CPOUT; TL is left on
  RD2 and RD1 at 0 V, so TUNE_LO never rises and TUNE_HI's tap moves up.
- Analysis: a steady leak inside the pump, (VDD - VTUNE) / 140 kohm: about 7.8 uA at tt, 4.2 at ss_hot and
  8.7 at ff_cold, 7.0 / 4.6 / 5.4 % of Icp, so the balancing DN pulse stays under 1 ns at every corner.
  Expected about -67.7 dBc at tt, -77.0 at ss_hot and -63.9 at ff_cold. Of the pump and PFD slips screened
  (debug, tt, below) only the renamed TL net gives more at tt, and by hand it cannot lock at ss_hot.
- Runs: tt and ff_cold (the corner with the most ripple a cycle) on a copy of d81d4d3 with the patch.

| figure | tt | ff_cold |
|---|---|---|
| band, code; VLOCK; KVCO at the VCO; ICP code | 12, 16; 0.7048 V; 102.3 MHz/V; 2 | 6, 11; 0.8431 V; 99.5 MHz/V; 3 (as clean) |
| open loop: pump charge a cycle at 0 / -100 ps | +65.747 / +78.749 fC | +71.126 / +90.028 fC |
| lock point | divider 505.7 ps ahead of REF | 376.3 ps ahead |
| closed, cycles 21..30: DIV - REF | -580.8..-552.3 ps | -440.4..-419.1 ps |
| the pump's mean current | +0.5728 uA (0.5 % of Icp) | +0.4104 uA (0.3 % of Icp) |
| VTUNE mean against VLOCK; p-p | +15.14 mV; 5.722 mV | +11.69 mV; 9.039 mV |
| VTUNE at 100 / 200 / 300 / 400 / 500 MHz | 1447.3 / 365.7 / 157.8 / 84.2 / 49.7 uV | 2393.1 / 625.0 / 274.8 / 150.3 / 92.0 uV |
| **ref_dbc** | **-68.633** (met) | **-64.509** (met) |
| wall; user + system | 154.9 s; 187.3 s (3.12 core-minutes) | 143.7 s; 166.2 s (2.77 core-minutes) |

- Conclusion: the loop locks with the divider about 0.57 ns ahead at tt and 0.43 ns at ff_cold, and the spur
  rises by 47 dB at tt and 46 dB at ff_cold, within 1 dB of the hand figures; still met by 29 and 25 dB.
  ss_hot (a smaller leak against a smaller gain, -77 dBc by hand) was not run. Not a fault.

### Pump and PFD slips screened before the choice (debug, tt)
| slip (netlist, by hand) | lock point (divider's lead on REF) | DIV - REF, cycles 21..30 | ref_dbc |
|---|---|---|---|
| none | -54.1 ps | +51.3..+52.3 ps | -115.4 |
| the replica amplifier's input on IBIAS (`xamp IBIAS DUM ...`): DUM 0.3 V off CPOUT, charge shared at each steering edge | -197.6 ps | +204.7..+208.9 ps | -99.9 |
| the pfet pair's input of the replica amplifier (MP1) on PB | -53.3 ps | +50.6..+51.5 ps | -115.6 |
| the PFD's reset through `pfd_refdly` (1.45 ns) in place of `pfd_rdly` | -44.7 ps | +43.6..+44.0 ps | -94.1 |
| RD3 and the TL tap on CPOUT (the whole TL net renamed) | -764.6 ps | +823.3..+855.3 ps | -67.0 |
| attempts 2 and 3 together (two slips, for the bound) | +511.4 ps | -600.5..-574.4 ps | -49.0 |

The renamed TL net leaks (VTUNE - 0.4 V) / 31 kohm out of CPOUT: 9.8 uA at tt, and by the same hand estimate
about 19 uA at ss_hot (21 % of Icp: no lock there); attempt 3 leaks from VDD instead, under a tenth of Icp at
every corner. Charge shared at the edges, or a long reset overlap, is cancelled within the edge and stays 25
to 30 dB under a leak. With both attempts in one netlist VTUNE carries 13.9 mV at 100 MHz (46 mV p-p) and the
figure is still met by 9 dB at tt. The six debug runs took 4.8 core-minutes.

## Conclusion
No single slip that leaves the loop locked takes ref_spur over -40 dBc. The strongest filter slip read -96.3
dBc at tt, and the strongest pump slip -68.6 dBc at tt and -64.5 at ff_cold: the bound of about -65 dBc
(tt) for a pump slip and 20 dB of lift for a filter slip hold, and the two together read -49.0 dBc (debug).
The lock test allows at most about a tenth of Icp of leak; -40 dBc at tt through the drawn filter needs about
190 uA of leak, more than Icp. Neither slip is a `[[fault]]`; spur-fault stays on `signoff/pending`.
