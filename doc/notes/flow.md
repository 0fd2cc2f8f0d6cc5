# Logic: the physical flow (OpenROAD-flow-scripts on sky130hd)

`katydid_ctrl` (`rtl/*.sv`) through the stock OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd),
synthesis to the routed, filled GDS, with the flow's timing, KLayout DRC and power. `make flow` (about 10 min)
or the `flow` bench (`signoff sim signoff/katydid.toml flow --corner tt`, no corners of its own).

| file | what |
|---|---|
| `flow/config.mk` | the design configuration: RTL, slang front end, SDC, CORNERS, margins, floorplan |
| `flow/katydid.sdc` | clocks, 5 % derate, crossings, ports |
| `flow/flow.sh` | runs ORFS (`make finish drc`, WORK_HOME `build/flow`), the typical-library power, the figures |
| `mk/flow.mk` | `make flow`, `make flow-figures` |

## The run

- Synthesis: Yosys with slang, flattened except mash2's 5-bit adder blocks (`mash_add5`, kept so ABC keeps
  the carry selects); the platform's full-adder map off (`ADDER_MAP_FILE :=`).
- `CORNERS = slow fast`: `sky130_fd_sc_hd__ss_100C_1v60.lib` (slower than ss_hot) and
  `sky130_fd_sc_hd__ff_n40C_1v95.lib` (faster than ff_cold). Margins 0.1 ns setup and hold on top of the 5 %
  derate and 0.1 ns of clock uncertainty. 40 % utilisation, placement density 0.60.
- Figures: slack from `6_report.json` (both libraries, routed, OpenRCX), checked against `6_finish.rpt`; DRC
  markers of KLayout's sky130hd deck; power at the typical library, every clock running, default activity.
  A missing or unreadable report stops it with a reason.

## Constraints (`flow/katydid.sdc`)

Clocks: REF 10 ns; REF_DLY 10 ns rising at 1.5 ns; FDIV 8.5 ns (modulus 23 at 5.25 GHz is 8.76 ns, F2);
FDIV_DLY 8.5 ns at 1.5 ns; CNT_I, CNT_Q virtual 25.8 ns; IQCLK 6.4 ns (LO_IP / 16 at 2.480 GHz).
Crossings as `doc/crossings.md` gives them: FDIV -> REF and FDIV_DLY -> REF false (1, 3); CNT_I, CNT_Q
asynchronous (4); REF <-> IQCLK false (5, 6); REF -> FDIV data at most 10 ns and the FDIV flops' resets 5 ns
(2, 2a); s_ud's reset multicycle 2 (3a); comparator levels and rst_n false from the port. Ports: up, dn 0.3 ns
after REF (dn also FDIV); iq_cmpa, iq_cmpb 1.0 ns after IQCLK's fall; TAP 0.6 ns before IQCLK's fall (the DAC's
0.43 ns at ss_hot), SEL 1.2 ns before it on a two-cycle path; bus 3 ns on REF; outputs to the blocks 1 ns on REF, P 2 ns on FDIV.

## Figures

CI of adf7286 (routed): setup slack 0.183 ns, hold slack 0.095 ns, DRC markers 0, power 7.75 mW; with
power_locked 16.96 mW the goal power_total_mw reads 24.71 mW, over 22 (`signoff/pending`). Synthesis at
d87cc36: 3009 generic cells, 490 flip-flops. The flip-flops are clocked at all times, none gated: gating the
calibration, search and monitor registers in lock, and reading power with the lock's own activity, are not
built. The flow at 140d914: 19.2 core-minutes, 11.6 min of wall time.
