# Pump area: pfd, cpump, loop_filter, bias_gen

Transistor circuits (schematic netlists, `make build/cells/BLOCK.sp`). Every figure below names the run
that gave it; netlist: schematic. Corners as in the limits file: tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C,
res and cap high), ff_cold (1.89 V, -40 C, res and cap low).

## Ports and behaviour as built
- **pfd** `REF FDIV UP UPB DN DNB REF_DLY FDIV_DLY VDD VSS`: two `sky130_fd_sc_hd__dfrtp_1` (D high) clocked
  by REF (UP) and FDIV (DN); `sky130_fd_sc_hd__nand2_1` of the outputs through `pfd_rdly` clears both. UP and
  DN are active high; UPB and DNB are their complements (`pfd_split`, pass gate on the complement path). Both
  pulse for the reset delay every cycle. REF_DLY is REF through six inverters (`pfd_refdly`); FDIV_DLY is
  FDIV through an identical chain, matched to REF_DLY, for the lock detector's early-divider miss (F16).
- **cpump** `UP UPB DN DNB EN ICP2 ICP1 ICP0 VT_HOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS`:
  UP = 1 sources Icp into CPOUT, DN = 1 sinks it; idle branches steer into the dummy node that the replica
  amplifier holds at CPOUT. Icp = 10 uA x (7 + 2 x ICP[2:0]) for 10 uA sunk at IBIAS: 70..210 uA in 20 uA
  steps, below and above the filter's design point (F14); adjacent codes differ by at most 1.29 times, inside
  the 1.15/0.85 of a +-15 % window. EN = 0: no current, CPOUT high impedance, comparators, divider and park
  off, TUNE_LO = TUNE_HI = 0. EN = 1 and VT_HOLD = 1: UP/DN legs off, CPOUT parked at VDD/2 through a
  2 x 10 kohm divider and a transmission gate; comparators and the pump's bias stay on. TUNE_LO = 1 below
  2/9 VDD, TUNE_HI = 1 above 7/9 VDD (no hysteresis).
- **loop_filter** `CPOUT VTUNE VSS`: C1 CPOUT-VSS, R2-C2 CPOUT-VSS, R3 CPOUT-VTUNE, C3 VTUNE-VSS;
  cap_mim_m3_1 and res_high_po_0p35.
- **bias_gen** `IBIAS_CP EN VDD VSS`: (VDD - VGS)/R reference on res_high_po, nfet mirror; EN = 0 stops it.

## Block figures
pfd: `signoff sim signoff/katydid.toml pfd --corner X` (REF and FDIV from ideal pulses, 20 fF loads):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| UP - DN width at -0.2 / +0.2 ns offset | -0.222 / +0.225 ns | -0.225 / +0.229 ns | -0.220 / +0.222 ns |
| shortest pulse (reset delay) | 0.270 ns | 0.363 ns | 0.212 ns |
| ref_dly_ns / fdiv_dly_ns | 1.448 / 1.448 | 1.901 / 1.901 | 1.073 / 1.073 |
| PFD supply at 100 MHz | 91.6 uW | 83.5 uW | 99.5 uW |

At tt also: UP - DN width at -2 / 0 / +2 ns offset -2.025 / -0.001 / +2.028 ns, REF edge to UP 0.410 ns, UPB
fall against UP rise -10.7 ps.

cpump: `signoff sim signoff/katydid.toml cpump --corner X` (ideal 10 uA sink at IBIAS; the window is the
corner's own, 2/9..7/9 VDD):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| mismatch_pct_max over the window, codes 0 and 7 | 0.34 % | 1.05 % | 0.21 % |
| code 0: I_up / I_dn at VDD/2 | 69.96 / 69.99 uA | 69.96 / 69.96 uA | 69.96 / 70.00 uA |
| code 0: I_up / I_dn at the window's low end | 69.97 / 69.78 uA | 69.97 / 69.56 uA | 69.97 / 69.83 uA |
| code 0: I_up / I_dn at the window's high end | 69.85 / 70.01 uA | 69.65 / 69.97 uA | 69.88 / 70.03 uA |
| code 7: I_up / I_dn at VDD/2 | 209.8 / 209.9 uA | 209.8 / 209.8 uA | 209.8 / 210.0 uA |
| code 7: I_up / I_dn at the low end | 209.9 / 209.2 uA | 209.9 / 207.7 uA | 209.9 / 209.4 uA |
| code 7: I_up / I_dn at the high end | 209.1 / 210.0 uA | 207.6 / 209.8 uA | 209.6 / 210.0 uA |
| Icp, codes 1..6 (UP, VDD/2) | 90.0 109.9 129.9 149.9 169.9 189.9 uA | the same to 0.1 uA | the same to 0.1 uA |
| TUNE_LO / TUNE_HI thresholds | 0.390 / 1.410 V | 0.369 / 1.331 V | 0.410 / 1.487 V |
| VT_HOLD park voltage | 0.878 V | 0.837 V | 0.919 V |
| CPOUT leakage, EN = 0 | 0.02 nA | 0.13 nA | 0.02 nA |
| pump supply, idle at code 0 (10 uA IBIAS included) | 169.7 uA | 168.6 uA | 171.2 uA |

filter: `signoff sim signoff/katydid.toml filter --corner X`; bias: `... bias --corner X`:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| R2, C2, C1 | 18.00 kohm, 59.48 pF, 3.014 pF | 20.46 kohm, 66.75 pF, 3.384 pF | 15.45 kohm, 52.59 pF, 2.664 pF |
| R3, C3 | 5.001 kohm, 1.507 pF | 5.665 kohm, 1.692 pF | 4.313 kohm, 1.332 pF |
| ibias_ua (loaded by the pump cell) | 10.12 | 8.27 | 12.58 |
| ibias change over 1.71..1.89 V | 17.8 % | 17.2 % | 19.2 % |

So the pump's current in pll_top is the table above times ibias/10 uA: 0.82 times at ss_hot and 1.24 times at
ff_cold (the icp lines of `model/pump_table.txt`), while R2 moves by 1.14 and 0.86 times: Icp x R2 moves by
-7 / +7 %.

## The pump-current table (F14)
ICP[2:0] by BAND, chosen by `python3 model/filter_design.py --table model/pump_table.txt --n 24.8`: for each
band the code with the smallest worst-case |Icp x Kvco,I / (100 uA x 60 MHz/V) - 1| over the corners, Icp
at each corner's own bias (above) and Kvco,I the band's mean gain at I over that corner's window.
The loop bench takes its code from the same table (`icp_table` in tcl/loopdecks.tcl).

TABLE_PLACEHOLDER

## Loop bench runs
LOOP_PLACEHOLDER

## Design failures

In `doc/design-notes.md`, section 'PFD, pump, filter, bias', and for the loop bench 'Loop bench and project
tools'.

## Open
- bias_gen follows VDD by 17..19 % over 1.71..1.89 V and moves -18 / +24 % over the corners; a reference that
  does not follow VDD (a beta multiplier with a start-up) would cut the spread of Icp x Kvco.
- Comparators have no hysteresis; TUNE_LO/TUNE_HI can toggle while CPOUT sits on a threshold. TUNE_HI reads
  1.487 V at ff_cold, 17 mV above 7/9 VDD.
- No mismatch run of the UP/DN matching; no noise run of the pump and bias.
