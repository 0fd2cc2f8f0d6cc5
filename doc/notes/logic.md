# Logic: katydid_ctrl, its benches, its co-simulation, the MASH

Figures from `make -s rtl-tests` (Icarus Verilog 13) and `make rtl-synth` (Yosys with slang) unless named.
Register map: `doc/datasheet.md`; crossings: `doc/crossings.md`; flow: `doc/notes/flow.md`.

Files: `rtl/katydid_ctrl.sv` (top), `ctrl_regs.sv`, `ctrl_seq.sv` (sequencer, calibration, search and pick,
close, relock), `lock_det.sv`, `race_cnt.sv`, `chan_word.sv`, `sync2.sv`, `mash2.sv`, `iq_mon.sv`; benches
`tb/ctrl_tb.sv` around `tb/pll_model.sv` (its equations beside its sections; VCO fit `tb/vco_fit.py`),
`tb/mash2_tb.sv`, `tb/iq_mon_tb.sv`; d_cosim wrappers `tb/ctrl_cosim.sv`, `tb/mash2_cosim.sv`,
`tb/iqmon_cosim.sv` (vectors beside their ports; an input is 1 only when a clean 1).

## Registers: rules

A write out of range is refused and sets WERR: a channel outside 11..26, AMP_START or RACE_OFS 0, a reserved
bit, a read-only register, an address above 17. The monitor is off until IQ_START; a start during a
measurement begins it again; IQ_READ reads 0 while VALID is 0. A CHANNEL or TX write while EN = 1 drops LOCK and searches again; EN 0
stops everything. RACE_OFS only sets the band CAL 1 runs in (0..25 give the same picks at the three corners).
ICP_TAB resets to the pump table (`doc/notes/pump.md`).

## Sequence (REF cycles of 10 ns; times of the bench's cold start at channel 11 receive)

| step | what | count | time |
|---|---|---|---|
| BIAS | bias on, AMP = AMP_START, VT_HOLD parks VTUNE, divider held | 200 | 2.00 us |
| CAL 0 | 6 bits MSB first and the check of code + 1 at BAND 8 (T_DET 22 each) | 8 x 22 | 1.76 us |
| SEARCH | 4 bits MSB first: settle 50, release, race of 256 REF edges, 2 sync | 4 x 308 | 12.32 us |
| CAL 1 | calibration in the chosen band, then DET_EN 0 | 8 x 22 | 1.76 us |
| PICK | sign race, five fine races of the lower band, the upper band's race | 3 x 308 + 4 x 262 | 19.72 us |
| CLOSE | release on a falling REF edge, VT_HOLD 0 on the next rise; detector from 400 cycles on; LOCK after 128 clean | 2 + 400 + 128 | 5.30 us |
| total | EN to LOCK (26.23 us where the pick stops at band 0 or 15) | | 42.88 us, budget 51 |
| re-close | a rail for 2 us or no LOCK in 25 us: BAND toward the rail, park 1 us, close again; a second failure is BAND_ERR | | reclose case 46.16 us |

- Amplitude search: code = 0; for bit 32..1 try code | bit, keep it while AMP_HI = 0; then code + 1 checked,
  stepping up to 63 while AMP_HI = 0; 63 with AMP_HI = 0 is AMP_ERR. DET_CLK = REF / 2 while DET_EN.
- Race: N_race = N_t + (N_t - 15) / 256 + 2 F / 256 + 1 / 512 (the 15 I periods to the first FDIV edge, the
  MASH's two cycles without fraction, half the first stage's remainder); "fast" resolves 0.8 MHz at the VCO.
- Band search: BAND |= 8, 4, 2, 1, each cleared if the race at N + RACE_OFS / 256 reads fast.
- Pick (F1, F15), at the calibrated code: the sign race at N picks the pair (BAND - 1, BAND) or (BAND, BAND + 1);
  a 5-bit SAR reads the lower band's distance m below the channel (1.17 MHz a step); the upper band's race at
  N + m - PARK_C keeps the upper band when slow. PARK_C (2.0 MHz) makes up for the park 7..14 mV below the
  centre. Races reach modulus 22 (FDIV at least 9.1 ns).
- CP_EN = 1 whenever EN = 1; VT_HOLD = 1 parks with the legs off, in every state but CLOSE and LOCKED.
- In lock: LOL with a rail standing 8 cycles steps BAND and re-closes (F3); LOL without a rail searches again.

Lock detector (`rtl/lock_det.sv`): a miss is UP or DN high at REF_DLY (the divider more than about 1.2 ns
late) or DN high at FDIV_DLY (more than about 1.2 ns early, F16). LOCK: 128 clean cycles and TUNE_LO =
TUNE_HI = 0; it falls with either comparator. LOL: 4 misses in the last 16 cycles; STATUS.LOLS keeps it.

## The logic bench (`tb/ctrl_tb.sv`, `make -s rtl-tests`)

Cases: reset, cold starts (42.88 us, true locks), calibration order, refused writes, relocks after channel
and TX writes (40.84 us), early_5ns, late_5ns, rail, rail_lo, push and pick cases, fast_0p3 (no LOCK 0.3 %
fast), window_gate, reclose, band_err, race_fast_*, race_slow_*, all_los (32 true locks in the nearest band,
|REF - FDIV| at most 0.389 ns), en_off, reset_in_lock, and the monitor through the bus (5 and 1 degrees read
42, -38, 10, -6; garbled inputs invalid), gate_lock (no gated clock edge in 200 cycles of lock while REF
and FDIV run), gate_chan and gate_en (a channel write, EN low: the sequencer's clock has no edge in the 50
cycles before, then one at the REF edge where the sequencer acts). `failures = 0`; with
`logic_ld_no_fdiv_dly.patch`, 3. The lock bench (`tb/ctrl_lock_tb.sv`, ports only, so it runs the RTL and
the routed netlist alike) cold-starts channel 26 transmit and dumps 5 us of lock from 1 us after LOCK
(`+vcd=`); it fails if LOCK falls, LOL rises, the bus is written or IQ_CLK moves.

## Clock gates in lock (`rtl/ckgate.sv`: the kit's dlclkp under SYNTHESIS, a latch and AND in simulation)

| gate | clock | enable | what it clocks |
|---|---|---|---|
| u_cg_seq | REF | `ctrl_seq.active`: low only in a steady lock (LOCKED, EN 1, no restart, no LOL, TUNE_LO/HI clear, rail count 0, detector clock low) | the sequencer, the race word and latch, the divider word |
| u_regs.u_cg | REF | bus write | the stored registers (WERR, LOLS and the pulses stay on REF) |
| u_cg_iq | REF | `iq_mon.busy` | the monitor's REF registers (its synchronisers stay on REF) |
| u_race.u_cg | FDIV | race not done | the race counter |

Still clocked in lock: the MASH, the lock detector, the synchronisers, ICP, the register block's status bits
and pulses. `tmr` holds in LOCKED.

`make rtl-plot` draws the cold start of channel 26 transmit: `doc/plots/logic_coldstart.png` (2fbae1d).

Model bench picks, CI of 670b6b6: the nearest band in 32 / 32 / 31 (one within 30 mV) LOs at tt / ss_hot /
ff_cold.

## The monitor's logic (`rtl/iq_mon.sv`)

REF: IQ_START raises EN, counts CNT_I and CNT_Q over 16 REF edges and ends: VALID = n_I >= 5 and
abs(n_I - n_Q) <= 1 with the search done, READING = D, DONE, EN 0 (`doc/crossings.md`, 4..6). IQCLK: one settle
cycle, six decisions with SEL 0 and six with SEL 1 on both comparators (TAP on a rise, decision on the fall,
CMP taken on the next rise; the decision after the SEL step skipped). FLAG = VALID and |D| > 24.

Its bench (`tb/iq_mon_tb.sv`, d87cc36): 5 and 1 degrees read 42, -38, 10, -6; chop_5 (comparator offsets,
gate skew) 41; garbled inputs invalid; the count streams delayed 0..15 ns valid; `failures = 0`. `make iqmon-cosim-check` (`benches/cosim/iqmon_cosim_check.sp`,
f82f595): reading 42 for 5.2 degrees, VALID, FLAG; CNT_Q stuck: VALID 0.

## The MASH (`rtl/mash2.sv`)

MASH 1-1 of two 20-bit accumulators with a pipeline stage between them; y = c1(n-1) + c2(n) - c2(n-1),
registered, in -1..2; 1-LSB LFSR dither; rst_n low: y = 0. Eight fracs over 2^17 cycles: mean error at most 4.8e-6, cycle-exact
against an integer model. `make cosim-check`: 300 cycles through d_cosim equal the RTL's.
Images: `make build/cosim/mash2_cosim_<FRAC>.vvp` (P = 8 + y).

## Synthesis

`make rtl-synth` (not in CI): no latch, `check` clean; 490 flip-flops at 0c9a260.
