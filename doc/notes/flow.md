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
  markers of KLayout's sky130hd deck; power at the typical library in lock, from the lock bench's VCD
  (`tb/ctrl_lock_tb.sv` on `6_final.v` with the kit's cell models: 5 us from 1 us after LOCK at channel 26
  transmit), `read_vcd -scope ctrl_lock_tb/dut`, every pin annotated or the run fails; REF, REF_DLY, FDIV and
  FDIV_DLY at 100 MHz, IQCLK removed (it stands still in lock; OpenSTA charges a clock straight from its
  source at the SDC period whatever the VCD says). A missing or unreadable report stops it with a reason.
- Clock tree: `CTS_BUF_LIST = clkbuf_4 clkbuf_8`.

## Constraints (`flow/katydid.sdc`)

Clocks: REF 10 ns; REF_DLY 10 ns rising at 1.5 ns; FDIV 8.5 ns (modulus 23 at 5.25 GHz is 8.76 ns, F2);
FDIV_DLY 8.5 ns at 1.5 ns; CNT_I, CNT_Q virtual 25.8 ns; IQCLK 6.4 ns (LO_IP / 16 at 2.480 GHz).
Crossings as `doc/crossings.md` gives them: FDIV -> REF and FDIV_DLY -> REF false (1, 3); CNT_I, CNT_Q
asynchronous (4); REF <-> IQCLK false (5, 6); REF -> FDIV data at most 10 ns and the FDIV flops' resets 5 ns
(2, 2a); s_ud's reset multicycle 2 (3a); comparator levels and rst_n false from the port. Ports: up, dn 0.3 ns
after REF (dn also FDIV); iq_cmpa, iq_cmpb 1.0 ns after IQCLK's fall; TAP 0.6 ns before IQCLK's fall (the DAC's
0.43 ns at ss_hot), SEL 1.2 ns before it on a two-cycle path; bus 3 ns on REF; outputs to the blocks 1 ns on REF, P 2 ns on FDIV.

## Figures

`signoff sim signoff/katydid.toml flow` on 8a5973d (routed): setup slack 0.119 ns (worst path u_seq.rel_loop
-> mmd_rstn), hold slack 0.0813 ns, DRC markers 0, power 1.71 mW in lock (sequential 0.71, combinational
0.38, clock 0.62); 17.8 core-minutes, 10.96 min of wall time. The routed netlist locks 42.88 us after EN in
the lock bench, as the RTL does. With power_locked 18.39 mW (CI of 670b6b6) the goal power_total_mw reads
20.10 mW (at most 22). The plan's 1.0 mW for the logic in lock is not met: the MASH (about 0.73 mW, flops
0.46 and adders 0.27, on the clkbuf_16 layout of a0e2c2e) and the lock detector (about 0.16 mW) run in lock.
