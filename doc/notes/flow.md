# Logic: the physical flow (OpenROAD-flow-scripts on sky130hd) and the flow bench

The logic, `katydid_ctrl` from `rtl/*.sv`, through the stock OpenROAD-flow-scripts of this machine
(under `$FLOW_HOME`, platform sky130hd), from synthesis to the routed, filled GDS, with the flow's
own timing, KLayout DRC and power. Design failures met on the way are in `doc/design-notes.md`, section
'Logic: the flow'.

## Files

| file | what |
|---|---|
| `flow/config.mk` | the ORFS design configuration (DESIGN_CONFIG): RTL, slang front end, SDC, CORNERS, margins, floorplan |
| `flow/katydid.sdc` | clocks, the 5 % derate, crossings, ports |
| `flow/flow.sh` | runs ORFS (`make finish drc`, WORK_HOME = `build/flow`), the typical-library power, then prints the figures |
| `mk/flow.mk` | `make flow` (the whole run and the figures), `make flow-figures` (the figures of the last run) |

Nothing of ORFS is copied into the repository; logs, reports, results (ODB, GDS, SPEF) stay under
`build/flow`, which every run empties first.

## The run

- Synthesis: Yosys with its built-in slang front end (`SYNTH_HDL_FRONTEND = slang`; ORFS passes
  `--keep-hierarchy`), flattened except mash2's eight 5-bit adder blocks (`mash_add5`, kept so that ABC
  cannot fold the carry selects back into a ripple). The platform's full-adder map is off
  (`ADDER_MAP_FILE :=`): it made 20-bit ripples of fa_1 cells.
- Libraries: `CORNERS = slow fast`, `SLOW_LIB_FILES` = `sky130_fd_sc_hd__ss_100C_1v60.lib` (slower than the
  specification's ss_hot, 1.71 V and 85 C), `FAST_LIB_FILES` = `sky130_fd_sc_hd__ff_n40C_1v95.lib` (faster
  than ff_cold, 1.89 V and -40 C), both from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`. Synthesis maps
  on the platform's typical library; placement, the tree, global routing and the final report time both.
- Margins: `SETUP_SLACK_MARGIN = HOLD_SLACK_MARGIN = 0.1` ns, on top of the SDC's 5 % derate (late 1.05,
  early 0.95) and 0.1 ns of clock uncertainty.
- Floorplan: 40 % core utilisation, placement density 0.60.
- Figures (`flow/flow.sh`): setup and hold slack from the final report's metrics
  (`logs/.../6_report.json`, finish__timing__setup__ws and __hold__ws: worst over both libraries, routed,
  OpenRCX parasitics), the setup slack checked against `6_finish.rpt`'s `worst slack max`; DRC markers from
  `make drc` (KLayout with the platform's deck `platforms/sky130hd/drc/sky130hd.lydrc` on `6_final.gds`:
  `6_drc_count.rpt`, checked against the items of `6_drc.lyrdb`); power from `6_power_tt.rpt`, which
  `flow.sh` writes with OpenROAD from `6_final.odb` and `6_final.spef` at the typical library
  (`sky130_fd_sc_hd__tt_025C_1v80.lib`), every clock at 100 MHz (FDIV as in lock), OpenSTA's default
  activity (0.1 a cycle at the inputs, propagated). A missing report, a line it cannot parse, a mismatch
  between the two setup readings or a negative slack whose path it cannot name stops it with one line and
  no figure, exit 1.

## Constraints (flow/katydid.sdc)

| clock | port | period, waveform | from |
|---|---|---|---|
| REF | ref_clk | 10 ns | the reference |
| REF_DLY | ref_dly | 10 ns, rising at 1.5 ns | REF through the pfd's delay line |
| FDIV | fdiv | 8.5 ns | modulus 23 at 5.25 GHz is 8.76 ns (review finding F2) |
| FDIV_DLY | fdiv_dly | 8.5 ns, rising at 1.5 ns | FDIV through the matched line |
| CNT_I, CNT_Q | none (virtual) | 25.8 ns | the monitor's LO / 64 at 2.480 GHz; they reach only sync2's first flop |
| IQCLK | iq_clk | 6.4 ns | the monitor's CLK, LO_IP / 16 (6.45 ns at 2.480 GHz); runs only while IQ_EN |

| paths | treatment | why (doc/crossings.md) |
|---|---|---|
| FDIV -> REF | false path | crossing 1: race_cnt.done sampled once by race_s1, then race_s2 |
| FDIV_DLY -> REF | false path | crossing 3: the Gray miss count through g_s1, g_s2 |
| CNT_I, CNT_Q <-> the four clocks | asynchronous groups | crossing 4: sync2 in iq_mon |
| REF -> IQCLK | false path | crossing 5: IQ_EN clears iq_mon's reset synchroniser on IQCLK |
| IQCLK -> REF | false path | crossing 6: done_c into sync2 on REF; d_c stands still before it and is taken after it |
| amp_hi, tune_lo, tune_hi, rst_n | false path from the port | levels into sync2 |
| REF -> FDIV data | max delay 10 ns | crossing 2: div_word stands still from the settle before a race; before a close it loads on a rising edge, MMD_RSTN rises on the falling edge after, and the first FDIV edge comes 15 I periods (6.0 ns) later: 11 ns |
| REF -> FDIV and FDIV_DLY flops' resets | max delay 5 ns | crossing 2a: MMD_RSTN's release, and the REF reset releasing g_f while the divider is held; 6.0 ns to the first FDIV edge |
| REF -> REF_DLY (s_ud's reset) | multicycle 2 (hold 1) | 3a: a first REF_DLY edge 1.5 ns after the release is resolved by the REF flop behind s_ud; lock_det's window is cleared until the first close |
| REF_DLY -> REF | timed (8.5 ns) | 3a |
| up, dn | input delay 0.3 ns from REF (up, dn) and FDIV (dn); the pairings the pfd cannot make are cut | lock_det samples UP or DN at REF_DLY and DN at FDIV_DLY |
| iq_cmpa, iq_cmpb | input delay 1.0 ns after IQCLK's falling edge | the monitor's comparators decide on that edge |
| iq_tapa, iq_tapb, iq_sel | output delay 1.6 ns before IQCLK's falling edge | launched on the rising edge; the block's DACs and switches settle within a quarter period before the decision |
| bus | 3 ns in and out on REF | the SoC's register bus |
| outputs to the blocks | 1 ns on REF; P 2 ns on FDIV | |

## Figures

Run: `signoff sim signoff/katydid.toml flow --corner tt --out build/out-flow` at 9f2ae74 (the bench runs
`make -s flow`); the same figures came from `flow/flow.sh` on the same sources before that commit. Routed
and extracted (OpenRCX), not a schematic or a model.

| figure | value | row |
|---|---|---|
| setup_slack_ns | 0.1524 (worst over slow and fast) | logic_setup_slack >= 0: met |
| hold_slack_ns | 0.1009 | logic_hold_slack >= 0: met |
| drc_errors | 0 | logic_drc = 0: met |
| power_mw | 6.3300 (typical library, 100 MHz) | logic_power <= 22 (stretch): met |
| power_total_mw | 16.76 + 6.33 = 23.09 | goal <= 22: not met (pending) |

With the band pick (`make -s flow` at b6b9228, 18.2 min of wall time, 24.1 core-minutes on a loaded
machine): setup_slack_ns 0.3225, hold_slack_ns 0.0980, drc_errors 0, power_mw 9.51 (sequential 3.03,
combinational 4.46, clock 2.03 mW); synthesis 3074 cells, 27844 um2, against 2806 cells, 25109 um2 before
it (d31f681, synthesis step alone). The power is OpenSTA's default activity: the race word's two register
stages and their adders, which in use change only at a race's decision, carry 0.1 a cycle there; the
lock's own activity would read less (not measured). Runs between: doc/design-notes.md, 'The pick's word
and a larger core missed setup in the flow'. The table below is the run at 9f2ae74.

Worst path of each group in `6_finish.rpt` (setup at the slow library, hold at the fast one):

| group | setup path, slack | hold path, slack |
|---|---|---|
| REF_DLY | up -> u_ld.s_ud, 0.15 ns (the worst) | |
| FDIV_DLY | dn -> lock_det's g_f bit, 0.20 ns | g_f bit to g_f bit, 0.25 ns |
| REF | bus_addr[1] -> bus_rdata[6], 0.30 ns; u_regs.chan[1] -> div_word[15], 0.40 ns | u_ld.g_s1[2] -> u_ld.g_s2[2], 0.10 ns |
| FDIV | u_mash.acc1[1] -> u_mash.y[1], 1.90 ns | u_mash.lfsr[9] -> u_mash.lfsr[10], 0.10 ns |
| asynchronous | u_rst.q -> u_seq.rel_loop (recovery), 4.19 ns | u_rst.q -> u_ld.win[0] (removal), 0.10 ns |

The worst setup path is the lock detector's own aperture: UP (0.3 ns after REF) through the input buffer
and the OR to s_ud, sampled at REF_DLY 1.5 ns after REF. Hold sits at the flow's 0.1 ns margin at the fast
library.

Power at the typical library (`6_power_tt.rpt`, the same run): sequential 2.24 mW (35 %), combinational
2.31 mW (37 %), clock tree 1.78 mW (28 %); internal 4.10, switching 2.23, leakage 0.00001 mW. The 385
flip-flops are all clocked at 100 MHz, none gated, so the tree and most of the flip-flops' share (their
clock pins) do not fall with the activity. The goal power_total_mw is over by 1.09 mW: gating the clocks of
the I/Q monitor's and the calibration's registers while locked would be the first cut (not done).

## The fast monitor on IQCLK (d87cc36)

`make -s flow` at d87cc36 (the monitor's logic on LO/16, IQCLK at 6.4 ns; 8.5 min of wall time, 13.6
core-minutes, 790 s user and 27 s system): setup_slack_ns -0.6784, hold_slack_ns 0.0972, drc_errors 0,
power_mw 8.93. Worst paths in `6_finish.rpt` and by OpenSTA on `6_final.odb` with its SPEF (setup at the
slow library, hold at the fast one):

| group | setup | hold |
|---|---|---|
| IQCLK, TAP and SEL out | u_iq.tapa[5] -> iq_tapa[5], -0.68 ns (tapb[5] -0.66, tapa[4] -0.36): not met | 5.26 ns |
| IQCLK, CMPA and CMPB in | iq_cmpb -> u_iq.code_b[0], 0.65 ns | 4.23 ns |
| IQCLK, register to register | u_iq.tb1[0] -> u_iq.d_c[6] (the four-tap sum), 0.33 ns | u_iq.u_s_rst.s1 -> .q, 0.11 ns |
| IQCLK, reset release (recovery, removal) | u_iq.u_s_rst.q -> u_iq.code_a[5], 3.60 ns | 0.13 ns |
| REF | bus_addr[0] -> bus_rdata[2], 0.30 ns | u_rst.s1 -> u_rst.q, 0.10 ns |
| FDIV | u_mash.acc1[1] -> u_mash.y[1], 2.01 ns | 0.10 ns |

Only the monitor's outputs miss. TAP leaves the logic 2.18 ns after IQCLK's rising edge at its port (0.12 ns
port, 0.68 ns of clock tree, 1.13 ns for the set-type flop of TAPA5, 0.25 ns output buffer; 1.86 ns for the
bits on reset-type flops), against 1.50 ns (half the period, less the DACs' quarter and 0.1 ns of
uncertainty). A rising-edge launch cannot reach the block in a quarter period at this library; the DAC's
own 2 kohm into 10 fF is 20 ps. With the DACs' budget at 0.5 ns instead of 1.6 (25 of that time constant) the
same routed design has +0.42 ns (OpenSTA on `6_final.odb`, a what-if, not a flow run); the budget that meets
is about 0.9 ns. doc/design-notes.md, 'The monitor's taps miss a quarter period'.

The power run reads this SDC, so IQCLK counts at 156 MHz with its 110 flip-flops always clocked (6.33 mW at
9f2ae74 before the monitor's second domain); in lock the monitor's clock does not run.

## Cost

The bench (`/usr/bin/time -v signoff sim signoff/katydid.toml flow --corner tt --out build/out-flow`,
9f2ae74, the machine's load average 11..15 from other runs): 8.6 min of wall time (513 s), 13.8
core-minutes (804 s user, 25 s system; two OpenROAD threads, `NUM_CORES=2`). Synthesis 46 s, global routing
with its repair 89 s, detailed routing 272 s (pin access, then six iterations), KLayout DRC 37 s. A run of
`flow/flow.sh` on the same sources took 9.1 min. The bench's time-out is the budget's 10 min
(`minutes = 10`): on a busier machine the run can reach it.

## What the flow needed from the logic

Two changes to the RTL, each the same function as before (Yosys `equiv_make`/`equiv_induct` against the
earlier module, `make -s rtl-tests` failures = 0, `make cosim-check` equal over 300 cycles):
- `rtl/mash2.sv`: the two 20-bit adds as carry selects of 5-bit blocks (`mash_add5`, kept a module);
- `rtl/iq_mon.sv`: the reading's sum as two sums from registers, CMP picking one by AND-OR.
