# Layout: the drawn divide-by-two (div2)

`layout/div2.tcl` draws div2 (the circuit of `spice/div2.spice` and `xschem/div2/*.sch`) in Magic from the
kit's device generators (`magic::gencell_makecell` with sky130A.tcl's `sky130_fd_pr__*` cells), every
wire a rectangle at explicit coordinates. `make layout` runs it in batch with the kit's magicrc and writes
`build/layout/div2.gds` (not committed); `make layout-plot` draws `doc/plots/div2_layout.png` from it
(`doc/plots/plot_layout.py`, KLayout's module). `make test` builds the layout before the sign-off runs.

![div2 layout](../plots/div2_layout.png)

## Floor plan (43.7 x 65.7 um)

| y (um) | x < 0 | centre (abs x < 2) | x > 0 |
|---|---|---|---|
| 22 .. 35.4 | master loads R2 (QN), R1 (QP), 2.85 x 6.5 um | VDD rail (met1, 1 um) over both, labelled at the centre | slave loads, mirrored |
| 17.9 .. 23.2 | tracks A (met3, 0.8 um pitch): VSS shield, QP, QN, VSS shield, DN, DP, VSS shield | the ring's crossings; the shields run across | tracks A, mirrored |
| 14 .. 18 | M1 (DP) M2 (DN) M3 (QP) M4 (QN), 3 fingers of 2 um each | | mirrored |
| 9 .. 14 | M5 (CKP) M6 (CKN), 4 fingers of 3 um | | mirrored |
| 6.3 .. 9.2 | tracks C (met3): VB CKP CKN TL | the clock's crossing, VB straight | tracks C, mirrored |
| -1 .. 5.8 | tail M7, 8 fingers of 4 um, L 0.3; below it the VSS rail (met1, 1.4 um) under both tails, labelled at the centre | | mirrored |
| -8.7 .. -1.3 | C1, MIM 7 x 7 (INP -> CKP) | clock feeds, VB (met4) | C2 (INN -> CKN), mirrored |
| -11.2 .. -9.2 | R1 (CKP - VCK), L 16, along x | | R2, mirrored |
| -30 .. -12 | bias: R3 (L 31), R2 (L 17), R1 (L 7.2), C1 10 x 10 MIM, M1 M6 M3 pfets, M2 M4 M5 nfets, EN and ENB lines (met3) | | |

The latch is one cell (`div2_latch`), drawn once and placed twice: the master (I) with its inner edge at
x = -2 and the slave (Q) as its mirror image (`h`) at x = +2. So both latches, their clock switches and
their loads are drawn alike, and the wiring inside each latch is the same. The schematic's multiplied
devices (mult = 3, 4 and 8) are drawn as that many fingers of the schematic's W (LVS merges parallel
fingers); no device differs from the schematic. Layers: met1 in the devices and the supplies, met2 the
vertical wires, met3 the tracks, met4 VB, VDD, the top plates and one segment of QP's crossing.

### Wires of the two halves

- Tracks A. Each latch's outputs QP, QN and its inputs DN, DP (the other latch's outputs) lie between three
  VSS shields, so that no I track runs beside a Q track and every track has one shield and one track of its
  own pair beside it. Each track reaches left as far as makes its net, counted with the wires up and down
  to it, as long as its pair's: QP and QN 26.3 um in each latch, DN and DP 14.3 um.
- The ring (centre). IP = master QP to slave DP, IN = master QN to slave DN, QN = slave QN to master DP,
  QP = slave QP to master DN. Each is 4 um across and 3.2 um of jog; IN, QN and QP, whose jogs are shorter,
  end in stubs of 1.6, 0.8 and 0.8 um. QP's jog is on met4 over the middle shield (four nets that cross
  pairwise cannot share one horizontal layer).
- The clock (tracks C): CKP runs from the master's CKP track to the slave's CKN track and CKN the other way,
  each 4 + 0.8 um; CKP's jog is on met2, CKN's on met3. The feeds from the coupling caps run 9 um down
  the centre at x = -0.4 (CKP, met2) and x = +0.4 (CKN, met3), then 1.7 um across onto each cap's bottom
  plate. VB (met4) comes up the centre at x = -1.4 and runs straight across on met3.

## What the checks gave

`signoff run signoff/div2.toml` on the layout of cb86c93 (17 s; Magic's extraction, the div2 bench on the
extracted netlist at fin = 4.78 and 4.98 GHz):

| check | result |
|---|---|
| drc | no violation (KLayout deck and Magic's full rules) |
| lvs | 32 devices and 9 ports match |
| pex | 191.7 fF of wiring capacitance (div2.wiring_fF), area 2869.6 um2 (div2.area_um2) |
| div2_drawn_toggles_1vpp | ratio 1.99999 / 2.0 (tt), 2.00002 / 2.00002 (ss_hot), 1.99999 / 1.99999 (ff_cold) at 4.78 / 4.98 GHz |
| faults | div2_clock_untwisted (the clock crossing drawn straight) caught by lvs:div2 |

The loop's configuration simulates the extracted divider too (`signoff/katydid.toml`, div2's `layout` key
with `netlist = ""`; each run's cells.spice holds "div2, extracted by Magic"). On the layout of cb86c93, at tt:

| run | extracted div2 | schematic div2 |
|---|---|---|
| `signoff sim signoff/katydid.toml div2 --corner tt --out build/out-layout` | ratio 1.99999 / 2.0 at 4.78 / 4.98 GHz; 1.547 mA; I output 1.025 / 1.027 Vpp; input pins 0.952 / 0.949 Vpp | 1.524 mA; 1.079 / 1.063 Vpp |
| `signoff sim signoff/katydid.toml lobuf --corner tt --out build/out-layout-lobuf` (22 s) | lo_iq_deg 90.131, lo_duty_pct 50.607 | 89.999, 50.385 (`--schematic`) |

`signoff/crossings.toml` gives div2 the same layout key: `signoff sim signoff/crossings.toml div2 --corner C`
(extracted, cb86c93) met div2_toggles_1vpp_crossings at ss_cold (1.99999), ff_hot_lowv (1.99999), ss_rclo
(1.99997) and ff_rchi (2.0), the worst value of the two fin each.

On the same extracted divider (337526c, the drawing of cb86c93 with its comments reflowed), at tt:
`signoff sim signoff/katydid.toml loop --corner tt --out build/out-layout-loop2` (the loop's whole transistor
deck) met lock_ch26 (0.585 ns), model_phase_step (6.11 %) and power_locked (16.60 mW);
`signoff sim signoff/katydid.toml vco --corner tt --out build/out-layout-vco2` met bands_low (4.4883 GHz),
bands_high (5.172 GHz), band_overlap (0.542) and swing_calibrated (1.095 V). Each took about 25 min beside
the other. On the earlier layouts the same benches gave: loop (1084b61) 0.588 ns, 5.61 %, 16.76 mW; vco
(65cd71c) 4.4883 GHz, 5.172 GHz, 0.548, 1.094 V; lobuf (65cd71c) lo_iq_deg 90.337 (see doc/design-notes.md,
Layout).

Wiring capacitance of the nets that set the quadrature (`signoff extract signoff/div2.toml div2`,
build/extracted/div2.spice, every capacitor on the net summed, to ground and to other nets):

| net | fF | net | fF |
|---|---|---|---|
| IP | 17.6 | QP | 17.2 |
| IN | 18.0 | QN | 18.0 |
| CKP | 20.3 | CKN | 19.6 |

Of these, IN-IP 3.8 fF and QN-QP 3.6 fF lie between the two lines of a pair (the tracks side by side and
the ring's crossing, where I's two wires run side by side 2.4 um and Q's 0.9 um). CKP carries 0.4 fF more
to VB, whose met4 crosses it; a common delay of CKP against CKN shifts both clock crossings alike, so it
moves no edge of one latch against the other's.
