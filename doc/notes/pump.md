# Pump area: pfd, cpump, loop_filter, bias_gen

First-cut transistor circuits (schematic netlists, `make build/cells/BLOCK.sp`). Every figure below is
from the run named beside it, at tt (1.8 V, 27 C), netlist: schematic.

## Ports and behaviour as built
- **pfd** `REF FDIV UP UPB DN DNB REF_DLY VDD VSS`: two `sky130_fd_sc_hd__dfrtp_1` (D high) clocked by REF
  (UP) and FDIV (DN); `sky130_fd_sc_hd__nand2_1` of the outputs through `pfd_rdly` clears both. UP and DN
  are active high; UPB and DNB are their complements (`pfd_split`, pass gate on the complement path). Both
  pulse for the reset delay every cycle. REF_DLY is REF through six inverters (`pfd_refdly`); FDIV carries an
  identical dummy chain so both inputs see the same load.
- **cpump** `UP UPB DN DNB EN ICP2 ICP1 ICP0 VT_HOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS`:
  UP = 1 sources Icp into CPOUT, DN = 1 sinks it; idle branches steer into the dummy node that the replica
  amplifier holds at CPOUT. Icp = 100 uA + 14.3 uA x ICP[2:0] with 10.2 uA sunk at IBIAS (bench: ideal
  10 uA sink, 98.1 uA at code 0). EN = 0: no current, CPOUT high impedance, comparators, divider and park
  off, TUNE_LO = TUNE_HI = 0. EN = 1 and VT_HOLD = 1: UP/DN legs off, CPOUT parked at VDD/2 through a
  2 x 10 kohm divider and a transmission gate; comparators stay on. TUNE_LO = 1 below 2/9 VDD, TUNE_HI = 1
  above 7/9 VDD (no hysteresis).
- **loop_filter** `CPOUT VTUNE VSS`: C1 CPOUT-VSS, R2-C2 CPOUT-VSS, R3 CPOUT-VTUNE, C3 VTUNE-VSS;
  cap_mim_m3_1 and res_high_po_0p35.
- **bias_gen** `IBIAS_CP EN VDD VSS`: (VDD - VGS)/R reference on res_high_po, nfet mirror; IBIAS_CP sinks
  10.1 uA; EN = 0 stops it.

## Figures (tt)
| figure | value | run |
|---|---|---|
| UP - DN width, offset -2 / -0.2 / 0 / +0.2 / +2 ns | -2.025 / -0.222 / -0.001 / +0.225 / +2.028 ns | `signoff sim signoff/katydid.toml pfd --corner tt` |
| shortest pulse (reset delay), UP and DN at zero offset | 0.270 / 0.271 ns | same |
| REF edge to UP | 0.410 ns | same |
| UPB fall against UP rise (20 fF each) | -10.7 ps | same |
| ref_dly_ns | 1.448 ns | same |
| PFD supply at 100 MHz, 20 fF loads | 91.6 uW | same |
| mismatch_pct_max, 0.4..1.4 V, codes 0 and 7 | 1.20 % (code 0: 0.66 %) | `signoff sim signoff/katydid.toml cpump --corner tt` |
| I_up / I_dn at 0.9 V, code 0 | 98.14 / 98.14 uA | same |
| I_up / I_dn at 0.4 V and 1.4 V, code 0 | 98.16 / 97.51 uA, 97.60 / 98.17 uA | same |
| I_up / I_dn at 0.9 V, code 7 | 196.2 / 196.2 uA | same |
| Icp, codes 0..7 (UP, 0.9 V) | 98.1 112.2 126.2 140.2 154.2 168.2 182.2 196.2 uA | same |
| TUNE_LO / TUNE_HI thresholds | 0.39 / 1.39 V | same |
| VT_HOLD park voltage | 0.878 V | same |
| CPOUT leakage, EN = 0 | 0.015 nA | same |
| pump supply, idle at code 0 (10 uA IBIAS included) | 196 uA, 353 uW | same |
| R2, C2, C1, R3, C3 | 18.00 kohm, 59.5 pF, 3.01 pF, 5.00 kohm, 1.51 pF | `signoff sim signoff/katydid.toml filter --corner tt` |
| zero, second pole, third pole | 148.7 kHz, 3.08 MHz, 21.1 MHz | same |
| DC: VTUNE - CPOUT | 0 mV | same |
| ibias_ua (load 0.4 V), change over 1.71..1.89 V | 10.09 uA, 16.4 % | `signoff sim signoff/katydid.toml bias --corner tt` |
| bias_gen supply | 18.8 uW | same |
| crossover, PM, -3 dB, peaking at 60 MHz/V | 0.641 MHz, 58.5 deg, 1.041 MHz, 1.58 dB | `python3 model/filter_design.py --icp 100e-6 --kvco 60e6 40e6 --n 24.4` |
| same at 40 MHz/V | 0.449 MHz, 58.7 deg, 0.702 MHz, 1.99 dB | same |

A 100 ns transient of pfd + cpump + loop_filter + bias_gen (REF leading FDIV by 0.5 ns, code 0, 5 ps
largest step, trap) ran in 28..40 s of one ngspice thread; the four blocks drew 246 uA (0.44 mW) from
VDD at 100 MHz.

## Design failures

Moved to `doc/design-notes.md`, section 'PFD, pump, filter, bias'.

## Open
- bias_gen follows VDD by 16 % over 1.71..1.89 V (a (VDD - VGS)/R reference); a beta multiplier with a
  start-up would cut it.
- Comparators have no hysteresis; TUNE_LO/TUNE_HI can toggle while CPOUT sits on a threshold.
- Only tt was run; no mismatch run of the UP/DN matching; no noise run of the pump and bias.
- UP - DN width reads 0.225 ns for a 0.2 ns offset (REF and FDIV edge paths differ by 10..25 ps).
- No PNG plots yet (python3 here has no matplotlib).
