# The I/Q monitor (iq_monitor) and its selftest

## What the block is
`spice/iq_monitor.spice` with its leaves in `xschem/iq_monitor/` (the sizes' reasons beside the devices):
an I/Q phase monitor on the four LO lines at the mixer inputs, read by the logic `rtl/iq_mon.sv`, which sets
SEL, waits SETTLE REF cycles, and searches the DAC's TAP by SAR with the comparator's CMP; the reading is
D = T0 + T1 - T2 - T3 (1/8 degree a count). Ports and their meaning are fixed in the header of the SPICE level.

| part | leaf | sizes and why |
|---|---|---|
| input gates (x4) | iqm_in | NAND2(LO, EN) 6/3 um, then 10/5 and 24/12 um inverters: each LO line sees ~12 fF of gate, alike on all four; the 110..150 ps LO edges (at 171 fF) come out at ~50..70 ps, what the 100 ps XOR pulses need. EN = 0 holds every line inverted high. |
| count chains | iqm_tff (x6 on LO_IP, x6 on LO_QP, one dummy on each of LO_IN, LO_QN) | TSPC divide-by-two with EN reset (X2 high, Q low): static with EN = 0 whatever the clock does; 1.5 um stacks for 2.48 GHz at ss_hot; kit buf_2 out |
| XOR paths (x4, one a reading) | iqm_xor | eight 1/2 um transmission gates, A steering B/BB and B steering A/AB onto XB (each input both steers and is passed; a one-sided gate read T0 and T1 17 degrees apart), a ninth gate passes XB of the selected reading on. XNOR(I, Q) is XOR(I, NOT Q) with LO_QN's line in place of LO_QP's. |
| averager | iqm_avg | 50 kohm into 57 fF, then 10 kohm into 57 fF: XB averaged as driven (a restoring inverter pair stretched +5 degrees to +7.4); ripple at AVG well under a tap |
| DAC | iqm_dac | 6-bit R-2R of 10 kohm res_high_po_0p69 units (L 20.12; 2R two units in series, 0.69 um wide for the matching of the code-32 step, which the readings straddle and which enters D about 4 times), rungs 0.09 um longer (half a driver's 83 ohm, so every node's ladder below looks like a leg); CMOS drivers 40/9 um (~83 ohm high and low at tt, 0.4 % of 2R) behind a NAND with EN; the DAC's output through three more units (40 kohm branch, 64/360 of the conductance) and 17.3 kohm to each rail (148/360 each, EN switches at both as before); VT's impedance 7.1 kohm; 39 transistors |
| comparator | iqm_cmp | nfet StrongARM, 2/0.3 um input pair, tail on while CLK is low (PHI = NOR(CLK, ENB)), NAND SR latch, buffer; its offset is cancelled by the four readings |
| decoders, EN | kit cells | SEL one-hot (nor2_1, inv_1), EN buffer |

What the four readings cancel: anything that is the same in all of them (the paths' duty error, the
comparator's and the DAC's offsets) enters D as + + - - and drops out; what swaps with A and B (the
gates' A/B asymmetry, F8) enters T0 - T1 and T2 - T3 with opposite signs. What they do not cancel: the
paths' gain (how far XB's average moves per degree, which the 100 ps pulses make slightly more than
VDD/180), mismatch between the four paths and between the four input gates.

In `spice/pll_top.spice` the monitor sits on the LO lines with EN, TAP and SEL held low and CLK on REF, with
wire loads estimated as the top level's others are (6 fF on each LO line, 9 fF on REF, 16 fF on CMP, CNT_I,
CNT_Q). It adds ~12 fF of gate to each LO line, alike on the four, and 354 transistors to every deck that
includes pll_top (601 with the ladder).

## The selftest bench
`benches/selftest.tcl` (command bench, `cell = ["iq_monitor", "lo_buf"]`): seven cases, each one ngspice run
of 545 ns in its own folder, two at once; ideal pulses at 2.44 GHz with 30 ps edges through the lo_buf's own
LO drivers into 150 fF + 21 fF per line, the block, and the logic (tb/iqmon_cosim.sv, rtl/iq_mon.sv, compiled
by Icarus into the case's folder, RST_CYC 1 and START_AT 1, the logic's defaults otherwise) in d_cosim.

## The DAC in place of the ladder, and SETTLE 3
The 64-tap ladder (iqm_lad_ends, eight iqm_oct: 64 tap and 8 octet transmission gates) and its kit-cell tap
decoders (38 cells), static during a reading but simulated at every LO step, were 286 of the block's 601
transistors (own and kit-cell, counted in build/cells/iq_monitor.sp). `iqm_dac` puts 39 transistors (and 24
resistors) in their place: the block is now 354.

Its steps, `benches/iqm_dac.sp` (`make iqm-dac`; iqm_dac alone, DC, the 64 codes; V(TAP) in taps, (V(VT) / VDD) x 360 - 148):

| corner | code 0 | step 31 -> 32 | code 63 | VDD current |
|---|---|---|---|---|
| tt, 27 C | -0.21 | 0.985 | 62.59 | 61 uA (code 0) .. 154 uA (code 31); EN = 0: 26 nA |
| ss, 100 C | -0.20 | 0.971 | 62.69 | |
| ff, -40 C | -0.26 | 1.007 | 62.44 | |

The offset (-0.2 tap) and the gain (62.8 taps for 63) are the same in the four readings and leave D as the
ladder's did. With plain units in the rungs the code-32 step read 0.90 at tt (design notes, Monitor). A
31 -> 32 step into 10 fF on VT settles within 2 ns (the SAR decides 5 ns after a TAP change).

SETTLE is 3 REF cycles (was 6): 4 (3 + 6) + 1 = 37 cycles, the count window's end (WSTART + WIN + 1), so a
measurement takes 37 cycles (370 ns) where it took 49; SETTLE 2 would take no less (the window) and read
worse (design notes, Monitor).

### What it costs to simulate
Before (main at 573fc48: the ladder, SETTLE 6): one selftest case at tt, 545 ns of transistor level, took
1272 s (an earlier run's figure for that bench, not rerun here).
After (the DAC with plain-unit rungs, SETTLE 3; `signoff sim signoff/katydid.toml selftest --corner tt
--out build/out-moncost`, two cases at once on a machine at load ~8): late5 and early5 each 659.5 s, 48 %
less; they read D = +38 and -38 (+4.75 and -4.75 degrees), VALID 1, FLAG 1. The runs still end at 545 ns
(benches/selftest.tcl), though DONE now rises at ~392 ns.
The same run's late1 and early1 (the DAC with the rungs of a unit and half a driver, read from
build/cells/iq_monitor.sp when these cases started): 590.8 s each; D = +8 and -8 (+1.0 and -1.0 degrees),
VALID 1, FLAG 0. The garbled cases (qstuck, qthird, imissing) had not ended when these notes were written.

