# Logic: katydid_ctrl, its bench, its co-simulation, and the MASH

Every figure below is from `make -s rtl-tests` (Icarus Verilog 13, `iverilog -g2012`), from
`make rtl-synth` (Yosys 0.69 with its built-in slang front end), or from the ngspice run named beside it.
Design failures met on the way are in `doc/design-notes.md`, section 'Logic'; the crossings in
`doc/crossings.md`.

## Files

| file | what |
|---|---|
| `rtl/katydid_ctrl.sv` | the top (ports as fixed in the architecture, with the I/Q monitor's six and a 5-bit bus address): instances, the divider word, P |
| `rtl/ctrl_regs.sv` | register block on the 8-bit synchronous bus |
| `rtl/ctrl_seq.sv` | start-up sequencer, amplitude calibration, band search and pick by race, close, relock |
| `rtl/lock_det.sv` | phase lock detector (REF_DLY and FDIV_DLY samples) |
| `rtl/race_cnt.sv` | FDIV-domain race counter (256 edges) |
| `rtl/chan_word.sv` | channel and RX/TX to N = 24 + frac / 2^20 |
| `rtl/sync2.sv` | two-flop synchroniser |
| `rtl/mash2.sv` | MASH 1-1 (below) |
| `rtl/iq_mon.sv` | the I/Q monitor's logic: count window (REF), two-comparator tap search (the block's CLK), reading (below) |
| `tb/ctrl_tb.sv` | the logic bench: katydid_ctrl around `tb/pll_model.sv` |
| `tb/pll_model.sv` | behavioural model of the analog part in SystemVerilog (its equations in its header) |
| `tb/vco_fit.py` | the fit of that model's VCO to the tt band table of `doc/notes/vco.md` |
| `tb/ctrl_cosim.sv` | d_cosim wrapper of katydid_ctrl for the model bench |
| `tb/mash2_tb.sv`, `tb/mash2_cosim.sv`, `benches/cosim/mash2_cosim_check.sp` | the MASH's bench, wrapper, check deck |
| `tb/iq_mon_tb.sv`, `tb/iq_monitor_beh.sv` | the monitor logic's own bench, and the behavioural block (also in `tb/pll_model.sv`) |
| `tb/iqmon_cosim.sv`, `benches/cosim/iqmon_cosim_check.sp` | the monitor logic's d_cosim wrapper (for the `monitor` and `selftest` benches) and its check deck |
| `mk/logic.mk` | `rtl-tests`, `rtl-synth`, `build/cosim/ctrl_cosim_<CHAN>_<TX>_<TGT>.vvp`, `build/cosim/mash2_cosim_<FRAC>.vvp`, `cosim-check`, `build/cosim/iqmon_cosim.vvp`, `iqmon-cosim-check` |
| `tests/faults/logic_ld_no_fdiv_dly.patch` | planted fault: the lock detector without its FDIV_DLY sample |

## Register map (8-bit synchronous bus on REF, 5-bit address; read is combinational)

The address was 4 bits wide and all 16 addresses were taken (ICP_TAB alone holds 8); the I/Q monitor's
two registers made it 5 bits (`bus_addr[4:0]`, a change of the top's fixed port list). Addresses 18..31
read 0 and refuse writes.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] EN, [1] TX (1 transmit, 0 receive); [7:2] reserved | 0 |
| 1 | CHANNEL | rw | k, 11..26 | 11 |
| 2 | TGT | rw | [2:0] target 0.9 + 0.1 TGT Vpp (7: the unreachable test target) | 3 (1.2 Vpp) |
| 3 | AMP_START | rw | [5:0] start code, 1..63 | 44 (at least 1.0 Vpp in every band at every corner: the vco bench's least is 1.150 Vpp, ss_hot band 0) |
| 4 | RACE_OFS | rw | [6:0] the search's offset in 1/256 of N (0.39 MHz at I, 0.78 MHz at the VCO), 1..127 | 25 |
| 5 | STATUS | r / w1c | [0] LOCK, [1] LOL, [2] AMP_ERR, [3] BAND_ERR; [4] WERR, [5] LOLS (sticky, a 1 clears) | 0 |
| 6 | BAND | r | [3:0] BAND, [6:4] ICP in use | 8, 0 |
| 7 | AMP | r | [5:0] AMP | 0 |
| 8..15 | ICP_TAB | rw | [2:0] ICP code of band 2i, [6:4] of band 2i+1 (addr 8 + i); [3], [7] reserved | 4 4 4 3 3 3 3 3 3 3 2 2 2 2 2 2 (bands 0..15) |
| 16 | IQ | w / r | write: [0] IQ_START, 1 runs one I/Q measurement (self-clearing: one REF cycle of start, reads 0); [7:1] reserved. Read: [1] IQ_DONE, [2] IQ_VALID, [3] IQ_FLAG, [4] IQ_EN (measuring); [0], [7:5] 0 | 0 |
| 17 | IQ_READ | r | the reading D = (TA0 - TA2) + (TB1 - TB3), two's complement, 1/8 degree a count, positive when Q is late; 0 when IQ_VALID is 0 | 0 |

- A write out of range is refused, changes nothing and sets WERR: a channel outside 11..26, AMP_START 0,
  RACE_OFS 0, any reserved bit set, any write to BAND, AMP, IQ_READ or an address above 17, any STATUS bit
  other than WERR and LOLS.
- The I/Q monitor is off (IQ_EN 0: nothing in the block toggles) from reset, through the cold start and in
  lock, until IQ is written with IQ_START; a start during a measurement begins it again. VALID, FLAG and
  DONE fall at the start and IQ_READ reads 0 until the new reading is in (16 REF cycles from IQ_EN); it
  reads 0 whenever IQ_VALID is 0.
- An accepted CHANNEL write, or a CTRL write that changes TX, while EN = 1, drops LOCK and searches again.
  EN 0 stops everything (bias, AMP 0, pump, divider, detector); EN 1 is a cold start.
- RACE_OFS sets only which band the search ends in, and so which band CAL 1 runs in: the pick after it
  decides between the two bands around the channel at the calibrated code whatever the search's band.
  25 (19.5 MHz, half the tt step) ends it in the nearest band at the middle band's code in most LOs; any
  value from 0 to 25 gives the same bands at the three corners (the pick's arithmetic on the model
  bench's fitted tanks, run by hand). The model bench can write another (ctrl_cosim's OFS parameter).
- ICP_TAB's reset is the pump area's table on the resized VCO and the beta-multiplier bias, `python3
  model/filter_design.py --table model/pump_table.txt --n 24.03 24.8` (doc/notes/pump.md): Icp x Kvco,I within
  -12.1..+12.9 % of 100 uA x 60 MHz/V at tt, ss_hot and ff_cold; cpump Icp = 10 uA x (7 + 2 ICP), 70..210 uA;
  tcl/loopdecks.tcl holds the same table. The register lets the table follow the pump.

## Sequence, counts and timing

Counts are parameters of `ctrl_seq` (REF cycles, 10 ns) and of `lock_det`, at the architecture's values.
Times are those of the bench's cold start at channel 11 receive (`make -s rtl-tests`, the tree with T_LSETTLE) (sequencer state changes, read from the
same run as `make -s rtl-tests`); `make rtl-plot` draws the channel 26 transmit one
(doc/plots/logic_coldstart.png):

| step | what | count | time in the bench | architecture budget |
|---|---|---|---|---|
| BIAS | bias on, AMP = AMP_START, VT_HOLD parks VTUNE, divider held | T_BIAS 200 | 2.00 us | 2 |
| CAL 0 | detector on (T_DET 22 to start), 6 bits MSB first + the check of code + 1, at BAND 8 | 8 x T_DET 22 | 1.76 us | 1.8 |
| SEARCH | 4 bits MSB first; a step: T_SETTLE 50 with the divider held, release on a REF edge, race of 256 REF edges, 2 sync edges | 4 x 308 | 12.32 us | 12.3 |
| CAL 1 | calibration again in the chosen band, then DET_EN 0 | 8 x 22 | 1.76 us | 1.8 |
| PICK | at the calibrated code: the sign race at N, five fine races of the pair's lower band (the first after T_SETTLE, four after T_RESETTLE 4 on the same band), the race of the upper band (below) | 3 x 308 + 4 x 262 | 19.72 us | 6.1 (the plan's verify) |
| CLOSE | divider released at N on a falling REF edge, VT_HOLD 0 on the next rising edge; the lock detector starts after T_LSETTLE 400 (pull-in); LOCK after N_CLEAN 128 clean cycles with TUNE_LO and TUNE_HI clear | 2 + 400 + 128 | 5.30 us | <= 25 settle + 1.3 |
| total | EN to LOCK | | 42.88 us (26.23 us where the pick stops at band 0 or 15) | <= 51 |
| re-close | T_RAIL 200 of a rail, or T_CLOSE_MAX 2500 without LOCK; BAND toward the rail; T_PARK 100; close again | | 2.00 + 1.00 us, then about 5.3 us to LOCK (reclose case: 46.16 us from EN) | <= 26 |

- Amplitude search (common.md): code = 0; for bit 32..1, AMP = code | bit, wait T_DET, keep the bit if
  AMP_HI = 0. If code = 63: AMP_ERR, keep 63. Else AMP = code + 1 is checked; while AMP_HI = 0 there,
  AMP + 1 up to 63, where AMP_HI = 0 is AMP_ERR. DET_CLK = REF/2 while DET_EN = 1, 0 otherwise.
- Race: the MASH runs at N_race = N_t + (N_t - 15) / 256 + 2 F / 256 + 1 / 512, N_t = N + w_ofs / 2^14
  (w_ofs the sequencer's signed offset), F the fraction of the first two terms. The divider's first FDIV
  edge comes 15 I periods after its release, so the 256th FDIV edge comes at 15 + 255 N_race I periods;
  the MASH's first two cycles carry no fraction (the first runs on the P of the release, the second on
  the MASH's first output, still 0), so only 253 of the 255 hold it (2 F / 256); and the first stage's
  remainder at the race's end keeps back 0..1 I period, 1/2 on average (1 / 512 of a fraction over 253
  cycles is 0.49 I period). Then "fast" means f_I > N_t x 100 MHz to within the MASH's +-1 I period over
  6144, 0.8 MHz at the VCO. Without the latency term the race would be biased by 0.16 % (7.8 MHz at the
  VCO); without the 2 F term by up to 2 I periods (1.6 MHz), which put three LOs of all_los in the far
  band of a near tie; without the half period the fine SAR read up to 1.6 MHz low (design notes).
- Band search: BAND = 0; for bit 8, 4, 2, 1: BAND |= bit, race at N + RACE_OFS / 256, clear the bit if
  fast: the highest band whose parked frequency at the middle band's code is below f_target + 19.5 MHz.
- Pick (F1, F15): the band whose lock VTUNE is nearest the window centre, at the code CAL 1 gives. CAL 1
  moves the band's frequency (the push: at ss_hot the channels' bands calibrate 5..9 codes below the
  middle band's, about 3 MHz a code), so the decision is made after it, with the code kept:
  - SIGN: race of BAND at N. Fast: the pair is (BAND - 1, BAND); slow: (BAND, BAND + 1). BAND 0 fast or
    BAND 15 slow has no pair: the band stays and the loop closes.
  - FINE: a 5-bit SAR on the lower band's distance below the channel, m: trial code c, race at
    N - c FINE_Q / 2^14 (FINE_Q 96: 1.17 MHz at the VCO, span 0..37.5 MHz), slow keeps the bit;
    m = FINE_Q (code + 1/2).
  - NB: race of the upper band at N + r m - PARK_C, r = RACE_W / 64. Slow keeps the upper band, fast the
    lower. The lower band locks above the centre, m / K_above away; the upper below, d / K_below away,
    d its distance above the channel; the upper is nearer when d < (K_below / K_above) m. The model
    bench's fitted varactor is symmetric about the centre to 1 % over the lock points (cv2 -0.06, 2.9,
    -2.8 fF/V2 against cv1 -38 fF/V at tt, ss_hot, ff_cold), so RACE_W = 64, r = 1.
  - PARK_C 164 (2.0 MHz at the VCO): the races see each band at the park voltage, which the cpump cell
    puts 9.6, 6.8 and 14.2 mV below the centre at tt, ss_hot and ff_cold (model bench); that reads each
    band about K x 10 mV = 1 MHz low, raising m and lowering d by the same amount, so the upper band's
    threshold comes down by (1 + r) x 1 MHz. The logic bench's model parks at the tt cell's 0.8904 V.
  A pair from a push of more than a band step (the nearest outside it) is left to the close: a rail
  steps BAND toward it (F17).
- A count of FDIV edges over the race window (a multi-bit reading) resolves 1/256, 19 MHz at the VCO, a
  half of a band step: too coarse for a 30 mV tie (about 3 MHz). The SAR of one-bit races reads the
  distance to the race's own 0.8 MHz in five races; its word is the REF domain's, and FDIV crosses into
  REF only as race_cnt's done flag, as before (doc/crossings.md, crossing 1).
- The pick's races reach modulus 22 (N - 0.19 below 24 at channels 11 and 12): FDIV then runs at 22 I
  periods of a band below the channel, at least 9.1 ns, above the flow's 8.5 ns; the upper band's race
  lengthens FDIV.
- Pump control as the cpump cell wants it: CP_EN (the cell's EN: legs, park divider, window comparator)
  is 1 from BIAS on whenever EN = 1; VT_HOLD = 1 parks VTUNE at the window centre with the legs off, in
  every state but CLOSE and LOCKED. A first version parked with CP_EN = 0, which in the cell is no park at
  all (doc/design-notes.md).
- Close: while parked the PFD's UP stays high (REF sets it, no FDIV edge clears it), so the first FDIV
  edge pairs with the REF edge before it. The divider's first edge comes MMD_LAT I periods (about 6 ns)
  after its release: released on a rising edge, the loop started 6 ns late in every cycle and VTUNE went
  to 1.55 V before settling (a first version, doc/design-notes.md); released on the falling edge, the
  first FDIV edge comes about 1 ns after the next rising edge, where VT_HOLD falls. Races stay on the
  rising edge. MMD_RSTN is the OR of the race's rising-edge flop and the loop's falling-edge flop, which
  never change near the same edge.
- Close failure (F17): TUNE_LO or TUNE_HI for T_RAIL (2 us), or no LOCK in T_CLOSE_MAX (25 us): BAND one
  step toward the rail (TUNE_HI: up), park T_PARK (1 us), close again. A second failure: BAND_ERR, loop
  parked, until a write. In lock, LOL with a rail set is the same step and re-close (F3); LOL without a
  rail searches again from CAL 0.

## Lock detector (`rtl/lock_det.sv`)

A REF cycle is a miss when UP or DN is high at REF_DLY (each pin sampled by its own flop, the OR after them) (the divider more than about 1.2 ns late: 1.5 ns
less the PFD's 0.3 ns pulse), or when DN is high at FDIV_DLY (the divider more than about 1.2 ns early;
after an early edge DN is cleared 0.3 ns after REF, so the REF_DLY sample never sees it: F16). The second
sample is counted in the FDIV_DLY domain in Gray code, one FDIV_DLY edge after it is taken, and brought into REF (doc/crossings.md, crossing 3).
LOCK: 128 clean cycles in a row (N_CLEAN) and TUNE_LO = TUNE_HI = 0; LOCK falls as soon as either comparator
is set. LOL: 4 misses (N_MISS) in the last 16 cycles (WIN, a sliding window); LOL stays high until the next
LOCK; STATUS.LOLS keeps it.

## The bench (`tb/ctrl_tb.sv` around `tb/pll_model.sv`)

The model's VCO is f = 1/(2 pi sqrt(L C)), C = C_FIX + C_BANK (15 - BAND) - K_VAR (VTUNE - 0.9) + C_AMP AMP,
L = 1.2 nH, fitted by `python3 tb/vco_fit.py` to the 80 points of the tt band table in doc/notes/vco.md:
C_FIX 768.77 fF, C_BANK 14.124 fF, K_VAR 35.597 fF/V, C_AMP 0.2768 fF a code (the push at band 7),
largest error 1.88 MHz. The divider, PFD, pump, filter, park, window and detector are in the model's
header; its filter steps are 0.25 ns, the pump charge is integrated exactly between UP/DN edges, and FDIV
edges are placed inside a step from the I phase.

`make -s rtl-tests` (88 s wall under `signoff sim`, of which the ctrl bench about 66 s; Icarus 13; also run as
`signoff sim signoff/katydid.toml rtl --out build/out-rtl` (no_corners): row logic_tests met, 0 of at most 0, on the tree with the I/Q monitor):

| case | what it shows | result |
|---|---|---|
| reset | no X or Z on any output (the monitor's included) or register read (all 32 addresses; 16..31 read 00) 2 ns into the power-on reset and after it; reset values | pass |
| cold_ch11_rx | LOCK 42.88 us after EN; true lock at LOCK (|REF - FDIV| 0.338 ns over the last 10 FDIV edges, VTUNE 1.059 V); BAND 5, the model's nearest (lock VTUNE nearest 0.9 V at the calibrated code); AMP 34, its calibrated code | pass |
| cal_order | the codes CAL 0 applied at BAND 8: 32 16 24 28 30 31, common.md's order run on the model's detector (code 30 kept, 31 checked) | pass |
| refused | 18 writes out of range in lock (the first 14, and IQ bit 1, IQ_READ, addresses 18 and 31): WERR set, every register as before, LOCK kept, the monitor not started; WERR cleared by a 1 | pass |
| iq_off | IQ_EN never rose from reset through the cold start and lock (the monitor off in lock unless asked); IQ reads 00 before any start (VALID low from reset) | pass |
| iq_count_ch11 | F18: in lock at channel 11 receive (LO 2.4029 GHz in the model), IQ_START through the bus: LO/64 counts 5 (I) and 5 (Q) in the 16-cycle window, VALID (d87cc36) | pass |
| iq_late_5, iq_early_5 | Q 5 degrees late and early (the model's LO, tb/iq_monitor_beh.sv): IQ_READ 42 and -38 (want +-40 within 2), VALID, FLAG, DONE read 17 bus cycles after the write (d87cc36) | pass |
| iq_late_1, iq_early_1 | Q 1 degree late and early: IQ_READ 10 and -6, VALID, no FLAG (d87cc36) | pass |
| iq_q_stuck, iq_i_missing | F9: Q stuck low (counts I 5, Q 0), I missing (I 0, Q 5, the monitor's CLK not running): not VALID, no FLAG, IQ_READ 0 (d87cc36) | pass |
| iq_q_third | F9 and the second review's case 4: Q at a third of the rate at channel 11 receive, through katydid_ctrl (register start, status read back): counts I 5, Q 2, not VALID, no FLAG, IQ_READ 0 (d87cc36) | pass |
| iq_valid_low | IQ read each cycle from each of the 8 starts to DONE: VALID and FLAG low until DONE, and low at once after each start | pass |
| chan_write | CHANNEL 26 in lock: LOCK drops, relocks in 40.84 us, BAND 9, VTUNE 0.964 V, 0.250 ns | pass |
| txrx_write | TX written in lock: relocks in 40.84 us on 26 transmit, BAND 9, VTUNE 1.003 V, 0.324 ns | pass |
| cold_ch26_tx | LOCK 42.88 us after EN, BAND 9, AMP 30, VTUNE 1.008 V, 0.243 ns | pass |
| hold | after cold_ch26_tx, 20 us in lock: LOCK held, no LOL, largest |REF - FDIV| 0.328 ns | pass |
| early_5ns | the divider's edges moved 5 ns early in lock: LOL within 40 cycles (the FDIV_DLY sample), relock 40.87 us | pass |
| late_5ns | 5 ns late: LOL (the REF_DLY sample), relock 40.87 us | pass |
| rail | VTUNE held at 1.55 V in lock: LOL with TUNE_HI, BAND 9 -> 10 (toward the rail, F3); released: LOCK 6.26 us later, VTUNE 0.607 V | pass |
| rail_lo | channel 20 receive in lock (BAND 8), VTUNE held at 0.25 V: LOL with TUNE_LO, BAND 8 -> 7; released: LOCK 6.26 us later, VTUNE 1.174 V | pass |
| cal_order_t7 | TGT 7: 32 48 56 60 62 63, every bit kept, AMP_ERR with no further check | pass |
| tgt7 | TGT 7: AMP_ERR, AMP 63; still a true lock (channel 18 transmit, BAND 8, 42.44 us) | pass |
| push_up | push 16 x the fit's: search BAND 9, CAL 1 code 30 pushes it above the channel, the sign race reads fast, pair (8, 9), pick 8; LOCK 42.88 us, VTUNE 1.049 V (F15) | pass |
| push_down | search BAND 6, code 33 pushes it further below, pair (6, 7), pick 7; LOCK 42.88 us, VTUNE 0.847 V (F15) | pass |
| pick_up | RACE_OFS 1: the search ends in band 8 below channel 24 receive; pair (8, 9), pick 9, the nearest; LOCK 42.88 us, VTUNE 0.776 V | pass |
| pick_down | RACE_OFS 40: the search ends in band 8 above channel 19 receive; pair (7, 8), pick 7, the nearest; VTUNE 1.072 V | pass |
| pick_tie | the tank drifted 11.715 fF: channel 20 receive on a tie of bands 8 and 9 at code 30 (1.098 and 0.702 V, 0.0 mV apart in distance from the centre); pick 8 | pass |
| pick_edge0 | drifted -82 fF: channel 11 receive above band 0's centre: the sign race reads fast at band 0, band 0 kept; LOCK 26.23 us, VTUNE 0.787 V | pass |
| pick_edge15 | drifted +88 fF: channel 26 transmit below band 15's centre: slow at band 15, kept; LOCK 26.23 us, VTUNE 1.049 V | pass |
| fast_0p3 | the second review's case 1: VTUNE held from the close at 1.151 V, where the VCO runs 0.3 % fast (inside the window): no LOCK in 20 us; released: LOCK 1.15 us later | pass |
| window_gate | TUNE_HI's threshold moved to 0.85 V: phase-clean in band 7 at VTUNE 0.92 V but no LOCK; after T_RAIL BAND 8, LOCK 5.29 us after that close at VTUNE 0.519 V | pass |
| reclose | 1.4 band steps of drift as the loop closes: VTUNE settles above the window, no LOCK, BAND 7 -> 8 after T_RAIL, LOCK 46.16 us after EN (budget 77), VTUNE 1.074 V | pass |
| band_err | 4 band steps of drift: two closes, one band step, BAND_ERR, loop parked (VT_HOLD 1, CP_EN 1) (F17) | pass |
| race_fast_3, race_fast_1 | ideal FDIV 3 % and 1 % above REF in every race: BAND 0 after the search (F2) | pass |
| race_slow_3, race_slow_1 | 3 % and 1 % below: BAND 15 (F2) | pass |
| all_los | cold start of all 32 LOs: 32 true locks, LOCK after at most 42.88 us, |REF - FDIV| at most 0.389 ns, VTUNE 0.711..1.100 V; 32 in the model's nearest band (a near tie's other band, at most 30 mV further from the centre, would pass); in the 29 picks with a fine SAR the reading m lies within 1.13 MHz of the model's distance (bound: half a step and the race's 0.8 MHz, 1.39 MHz) (F1, F17) | pass |
| en_off | EN 0 in lock: bias, AMP, pump, divider, LOCK off | pass |
| reset_in_lock | reset in lock: outputs known and at their reset values during and after it | pass |
| iq_unasked | over the whole bench, IQ_EN rose only after an IQ start (0 rises unasked) | pass |

Result: `failures = 0` for the ctrl bench (and for the MASH's). The push cases use a push 16 times the tt
fit's (12 MHz a code, about 5 times the push measured at ff_cold) about the middle band's code 31, and
channels chosen so that every race of the case is decided by 5 MHz or more at the VCO (a first choice,
channel 23 transmit with 8 times the push, left the search's race 1.2 MHz from its threshold and went
the other way; doc/design-notes.md).

The bench also finds these faults, each planted once in a copy of the RTL (not kept). On 31f8348: the sign
race's pair swapped (push_up, push_down, pick_up, pick_down: 4 failures); the upper band's decision
inverted (on a9e4d70: 47, every case that locks by a pick); the race word without its 2 F / 256 term (8
fine readings of all_los 1.4..2.0 MHz low); without its half period (3, up to 1.57 MHz low). Before the
pick (on the tree of the first version of this note): the race word without its latency term (push_up,
and three LOs of all_los a band low, 5); LOCK gated without the window comparator (window_gate, 2); the
rail step's sign swapped (rail, 2); the channel range check removed (refused, 5); the closed loop's
divider never released (110).

Planted fault `tests/faults/logic_ld_no_fdiv_dly.patch` (the detector without its FDIV_DLY sample), on a
copy: `make -s rtl-tests` gives `failures = 3` (early_5ns: no LOL within 40 cycles, and no relock;
fast_0p3: LOCK with the VCO 0.3 % fast, and a LOCK only 0.33 us after the release). The clean tree gives `failures = 0`.

## The pick in the model bench

`signoff sim signoff/katydid.toml model --corner C` (the blocks on transistors, the fitted tank, the
logic in d_cosim; its band-choice lines, doc/notes/model.md): of the 32 LOs a corner, those in the band
whose lock VTUNE at the LO's calibrated code lies nearest VDD/2, within 30 mV of it, and neither; the
cold start's lock_time_us.

| corner | before the pick (d31f681) | lock_time_us | with the pick (31f8348) | lock_time_us |
|---|---|---|---|---|
| tt | 32, 0, 0 | 29.31 | 32, 0, 0 | 42.87 |
| ss_hot | 29, 0, 3 (channels 13, 18, 23 receive: 80, 74, 97 mV further) | 29.31 | 32, 0, 0 | 26.23..42.87 |
| ff_cold | 30, 0, 2 (channels 12, 19 receive: 72, 56 mV further) | 29.31 | 31, 1 (channel 25 transmit: band 6, 1 mV further than band 5), 0 | 42.87 |

e509343 puts the race word through two register stages for the flow's timing and changes no decision: the
logic bench's output at e509343 equals 31f8348's line for line. b6b9228 moves the lock detector's OR and
count enable behind its sample flops (the flow's input paths): the logic bench's bands, codes and lock
times stay; fast_0p3 relocks 1.15 us after its release instead of 1.14, and rail's |REF - FDIV| reads
0.329 ns instead of 0.330. The model bench was not run again on these two commits. Core-minutes of the runs
(user + system, on a machine loaded by other work): d31f681 11.6, 11.6, 14.8; 31f8348 19.7, 22.3, 27.8
(tt, ss_hot, ff_cold); the cold starts' share rose from 115 s to 280..300 s of wall time a corner. The 26.23 us cold starts at ss_hot are the
LOs whose search ends in band 15 below the channel, where the pick has no pair. The cold starts run 43 %
longer in simulated time (44.9 against 31.3 us a run with its 2 us after LOCK).

## Synthesis

`make rtl-synth` (`yosys -p 'read_slang rtl/*.sv; synth -top katydid_ctrl; check -assert; stat'`):
slang 0 errors, 0 warnings; no latch; check 0 problems; 2992 generic cells, of which 402 flip-flops
(all with asynchronous reset; one on the falling REF edge, the loop's release), at 31f8348; the logic
before the band pick (d31f681) gave 2806 and 385: the pick's SAR, offsets and the race word's two terms
add 186 cells and 17 flip-flops. Before the I/Q monitor's
logic it was 2233 and 312: iq_mon and its register bits add 475 cells and 74 flip-flops. iq_mon alone
(`yosys -p 'read_slang rtl/iq_mon.sv rtl/sync2.sv; synth -top iq_mon; check -assert'`): 430 cells, no
latch, check clean. Not wired into CI. A latch planted in a copy (an `always_comb` assigning
only under a condition) made `check` report a logic loop (read_slang lowers it to a multiplexer feeding
itself) and `make rtl-synth` fail, so the target catches a latch either way.

## Co-simulation wrapper (`tb/ctrl_cosim.sv`)

`make build/cosim/ctrl_cosim_<CHAN>_<TX>_<TGT>.vvp` (CHAN 11..26, TX 0/1, TGT 0..7; other stems refused).
Port order and bit meanings are in the wrapper's header: `IN[9:0]` = [ref rstn fdiv fdiv_dly ref_dly up dn
amp_hi tune_lo tune_hi], `OUT[29:0]` = [band3..0 amp5..0 tgt2..0 det_en det_clk icp2..0 vt_hold cp_en
mmd_rstn p3..0 bias_en lock lol amp_err band_err], most significant first. After the reset it writes
CHANNEL, TGT (and RACE_OFS, AMP_START if its OFS, ASTART parameters are set), then CTRL with EN. Inputs are
taken as 1 only when a clean 1. The I/Q monitor's ports are not in the vectors (the model bench uses these as
they are): its inputs are tied low inside the wrapper and it is never started. An ngspice run of the image (`ctrl_cosim_26_1_3.vvp`, a REF pulse source and
a reset released at 25 ns through an adc_bridge, every other input 0; a scratch deck, not kept) gave
BIAS_EN rising at 122 ns and DET_EN at 2.122 us, 2 us later, as the sequence wants.

## The I/Q monitor's logic (`rtl/iq_mon.sv`)

The block `iq_monitor` (interface in the architecture, row iq_monitor) runs four readings at once, each its own
XOR or XNOR path and two-pole averager precharged to VDD/2 while EN is low; SEL 0 puts T0 (XOR, A = I) on
comparator A and T1 (XOR, A = Q) on B, SEL 1 puts T2 and T3 (XNOR) there. CMPA = AVG_A > V(TAPA),
V(TAP) = VDD (148 + TAP)/360, decided on the falling edge of the block's CLK (LO_IP / 16). For Q e degrees late:

    XOR readings 32 + 2e        XNOR readings 32 - 2e        D = (TA0 - TA2) + (TB1 - TB3) = 8e

one count per 1/8 degree; each comparator's offset cancels in its own XOR/XNOR pair, a gate's A/B delay between
T0 and T1 (and T2 and T3). FLAG = VALID and |D| > 24 (3 degrees). READING is 0 when VALID is 0.

Two domains (doc/crossings.md, crossings 4..6). REF: START raises EN (at once if EN has been low 3 REF cycles,
otherwise after them: a start during a measurement drops EN and begins again), counts the synchronised CNT_I and
CNT_Q rises over REF edges 1..16 after EN, and at edge 16 ends the measurement: VALID = n_I >= 5 and
abs(n_I - n_Q) <= 1 with the search's done in, READING = D, DONE 1, EN 0. IQCLK (the block's CLK, only while EN):
reset while EN is low, released by a two-flop synchroniser on CLK; one settle cycle (SETTLE 1); then six decisions
on A and B at once with SEL 0, six with SEL 1, each one CLK cycle (TAP launched on a rising edge, decided on the
falling edge, CMP taken on the next rising edge, the bit kept when CMP = 1); D summed one cycle after the last
decision, with done_c. TAP 32, the first trial, stands from reset.

| step (2.403 GHz, CLK 6.66 ns; EN rises at REF edge 0) | time after EN |
|---|---|
| CLK's first rising edge (8 LO periods) | 3.3 ns |
| reset released (second CLK edge); settle cycle (third) | 10 ns, 16.6 ns |
| first decision (falling edge before the fourth CLK edge): the averagers' 13 ns at ss_hot are past | 20.0 ns |
| 12 decisions taken (CLK edges 4..15), D and done_c (16th edge) | 96.5 ns, 103 ns |
| done_c through sync2 into REF | REF edge 12..13 |
| window's end: VALID, READING, DONE, EN low | REF edge 16 (160 ns) |

EN -> VALID is 16 REF cycles at channel 11 receive (2.403 GHz) and at channel 26 transmit (2.480 GHz), set by the
count window; the search's result is in 3 REF cycles before it. The window counts CNT rises up to about 140 ns after
EN: 5 for I and a good Q at both channels (the fifth I rise at 119.8 ns at 2.403 GHz), 2 for Q at a third of the
rate, 0 stuck; an LO below about 2.06 GHz counts 4. I missing: CLK does not run, n_I is 0, the window ends the
measurement at edge 16 with VALID 0. A good window without the search's done waits up to 32 REF cycles, then
VALID 0. Parameters: SETTLE 1, WIN 16, NMIN 5, TMAX 32, OFF 3, FLAG_LIM 24 (reasons beside them in the source).

Its own bench (`tb/iq_mon_tb.sv`, in `make -s rtl-tests`), iq_mon around `tb/iq_monitor_beh.sv` (two RC sections
of 2 ns a reading, comparators 0.3 ns after CLK's falling edge, CLK 0.2 ns behind bit 3 of the I count), ideal I
and Q edges at 1 fs; at d87cc36:

| case | result |
|---|---|
| reset | EN, VALID, FLAG, DONE 0, SEL 0, TAPA and TAPB 32, CLK not running: pass |
| en_valid_ch11, en_valid_ch26 | EN -> VALID 16 REF cycles at 2.403 and 2.480 GHz (at most 16): pass |
| late_5, early_5, late_1, early_1 (2.403 GHz); tx_late_5, tx_early_1 (2.480 GHz) | D 42, -38, 10, -6; 42, -6 (8e within 2), VALID, FLAG at 5 only: pass |
| chop_5 | 2.480 GHz, Q +5 degrees, comparator offsets +12 and -9 mV, 1.5 ps of gate-input skew: D 41: pass |
| q_stuck, q_third_0..3, i_missing, lo_low | counts (I, Q) 5/0, 5/2 at four phases of the f/3 wave, 0/5 with no CLK edge, 4/4 at 2.0 GHz: VALID 0, FLAG 0, READING 0, ended at REF edge 16: pass |
| window_steps | the /64 streams 0..15 ns late in 1 ns steps at 2.403 and 2.480 GHz: a good Q (+1 degree) valid and read right at all 16 steps (n_I 5), Q at f/3 at four phases invalid at all 64: pass |
| start_clears | a start drops VALID, FLAG, DONE and READING at once; a start during a measurement holds EN low 3 cycles, then a whole run of 16 cycles (D 42): pass |
| en_window | EN high for the 16 cycles to DONE and low after: pass |

Result: `failures = 0` (about 18 s of Icarus). The readings at 8e + 2 (42 for 40) are the quantisation's edge:
with 2e a whole number each average sits on a tap, and the sub-millivolt ripple, sampled at one LO phase, puts the
XOR reading on the tap and the XNOR one just under it.

Faults planted once in a copy of `rtl/iq_mon.sv` at 277009d (not kept), the monitor's bench on the copy: VALID
without the abs(n_I - n_Q) <= 1 term: q_stuck, q_third_0..3 and window_steps at both channels fail (138
failures); the sum with TA0 in place of TA2: every angle case, start_clears and window_steps (47); a start that
raises EN again at once during a measurement: start_clears (2).

`make rtl-synth` at d87cc36: 3009 generic cells, 490 flip-flops, no latch, check clean; iq_mon alone (`yosys -p
'read_slang rtl/iq_mon.sv rtl/sync2.sv; synth -top iq_mon; check -assert'`) 405 cells, 110 flip-flops.

### Co-simulation wrapper (`tb/iqmon_cosim.sv`)

For the `monitor` and `selftest` benches (d_cosim, `simulation="ivlng"`, timescale 1 ps). Most significant bit
first on the SPICE side:

- `IN[5:0]` = [ref clk cmpa cmpb cnt_i cnt_q]
- `OUT[24:0]` = [r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en sel tapa5 tapa4 tapa3 tapa2 tapa1 tapa0 tapb5 tapb4
  tapb3 tapb2 tapb1 tapb0]: READING[7:0] (two's complement), VALID, FLAG, DONE, EN, SEL, TAPA[5:0], TAPB[5:0]

It resets itself (low from 1 ps to the falling REF edge after the second rising edge) and pulses START once, for
the REF cycle from the fourth rising edge after the release (RST_CYC, START_AT; SETTLE, WIN, NMIN, TMAX pass
through). With REF's first rising edge at t0: EN from t0 + 60 ns to t0 + 220 ns, DONE from t0 + 220 ns. Only CLK
(150..155 MHz) and the counts reach it: no LO-rate net.

`make iqmon-cosim-check` (ngspice 45, `benches/cosim/iqmon_cosim_check.sp`: REF and a 2.403 GHz / 16 pulse source,
CLK gated by EN, CMPA and CMPB by d_dff on CLK's falling edge, CNT_I = CLK / 4 by two toggle flops cleared while EN
is low, CNT_Q 104 ps later, the averaged nodes and V(TAP) as B-sources, Q 5.2 degrees late), at f82f595: reading 42
(T 42, 21 on each comparator), VALID 1, FLAG 1, DONE 1, EN 0, EN rising at 62.071 ns and DONE at 222.071 ns
(16 REF cycles); with CNT_Q stuck: reading 0, VALID 0, FLAG 0, DONE 1, 16 REF cycles. Both pass (2.8 core-seconds).

## The MASH (rtl/mash2.sv)

| file | what |
|---|---|
| `rtl/mash2.sv` | MASH 1-1, two 20-bit accumulators, 1-LSB dither, registered output |
| `tb/mash2_tb.sv` | Icarus bench (also prints a sequence for the co-simulation check) |
| `tb/mash2_cosim.sv` | d_cosim wrapper: `CK_RN[1:0]` = {clk, rst_n} in, `P[3:0]` = 8 + y out, parameter `FRAC` |
| `benches/cosim/mash2_cosim_check.sp` | ngspice check deck: analog 100 MHz clock -> adc_bridge -> d_cosim (ivlng) -> dac_bridge |
| `mk/logic.mk` | `rtl-tests`, `build/cosim/mash2_cosim_<FRAC>.vvp`, `cosim-check` |

`module mash2 (input logic clk, input logic rst_n, input logic [19:0] frac, output logic signed [2:0] y);`

- Stage 1 adds `frac + d` to acc1; stage 2 adds the registered acc1 to acc2 (one pipeline stage between
  the two adders, so the longest path is one 21-bit add). `y = c1(n-1) + c2(n) - c2(n-1)`, registered:
  `y = z^-1 (frac + d)/2^20 - (1 - z^-1)^2 E2`, y in {-1, 0, 1, 2}, changing only after a rising clk edge.
- Dither d: bit 0 of a 23-bit Fibonacci LFSR, x^23 + x^18 + 1 (maximal, period 2^23 - 1), seed 23'h5A3C96.
  Its mean, 2^22 / (2^23 - 1), adds 4.8e-7 of a modulus step to the mean of y.
- rst_n asynchronous, active low: clears acc1, acc2, the carries and y (y = 0, modulus 24), reloads the seed.
  Release it synchronously to clk.
- Latency: y after the first rising edge past reset is still 0; the second edge's y is the first that carries frac.
- Synthesis (`yosys -p "read_slang rtl/mash2.sv; synth -top mash2; stat"`): slang 0 errors, 0 warnings;
  291 generic cells, of which 68 flip-flops (23 LFSR, 40 accumulator, 2 carry, 3 y); check pass, 0 problems.

### Measured

`make rtl-tests` (from an empty build/; about 17 s): 2^17 cycles a case from reset, at 100 MHz.

| frac | mean(y) - frac/2^20 | y range | peak abs(sum(y) - n frac/2^20) |
|---|---|---|---|
| 31457 (0.03) | -9.5e-7 | -1..2 | 1.054 |
| 838861 (0.80) | -4.8e-6 | -1..2 | 0.999 |
| 0 | 0 | -1..1 | 1.000 |
| 1 | -9.5e-7 | -1..1 | 0.999 |
| 262144 (1/4) | 0 | -1..2 | 1.000 |
| 524288 (1/2) | 0 | -1..2 | 1.000 |
| 434343 | 9.5e-7 | -1..2 | 1.060 |
| 1048575 | 9.5e-7 | 0..2 | 1.000 |

All cases match, cycle by cycle, an integer model of the equations with its own copy of the LFSR; y never
moves between a falling edge and the next rising edge; rst_n low in mid-cycle clears y within 1 ns; the
0.03 case run again after reset repeats its sequence. Result: `failures = 0`
(`signoff sim signoff/katydid.toml rtl`: row logic_tests met, 0 of at most 0).
The peak accumulated error, about 1.06 counts of the divider's input clock (one LO period, 0.41 ns at
2.44 GHz), is the divider edge wander the PFD sees from the MASH alone.

The bench finds planted faults (run once on patched copies of the RTL, not kept): the dither forced to 0, 65532 mismatches;
the sign of c2(n-1) flipped, mean error 1.0 and y up to 3; the LFSR tap moved from 18 to 17, 54945 mismatches.

`make cosim-check` (ngspice-45 with Icarus 13 through d_cosim `ivlng`, 10 ps steps, about 11 s):
300 cycles at frac 838861 after reset, sum(y) 240 (error -5.7e-5 counts), y 0..2 in this stretch,
P crossing mid-supply 46 ps after the clock does (step quantisation about 10 ps, bridge 1 ps,
d_cosim delay 10 ps, half the 50 ps dac_bridge edge); the sequence equals the RTL bench's
(`vvp build/rtl/mash2_tb.vvp +seq=300 +frac=838861`) line for line.

### Using the MASH in a deck

Build the image for the channel's frac word first: `make build/cosim/mash2_cosim_838861.vvp`
(any decimal 0..1048575). In the deck, with the path absolute:

    .model mash_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
    .model mash_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
    .model mash2_838861 d_cosim(simulation="ivlng" sim_args=["build/cosim/mash2_cosim_838861.vvp"] delay=10p)
    amash_in  [fdiv mash_rstn] [fdiv_d mash_rstn_d] mash_adc
    amash     [fdiv_d mash_rstn_d] [p3_d p2_d p1_d p0_d] mash2_838861
    amash_out [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] mash_dac

`fdiv` clocks it (rising edge), `mash_rstn` is its reset (low or mid-supply resets), and `p3 p2 p1 p0`
go to the mmd's `P3 P2 P1 P0`. In reset P = 8 (modulus 24). At the operating point the dac_bridge
outputs are 0 V until the first event at t = 10 ps sets P = 8. The adc_bridge sees a crossing at the
first time point past it, so the clock edge is late by up to one time step.


### Not done yet (MASH)
- Periodic patterns at rational frac: at 0.80 the first 300 outputs repeat 0 2 0 2 0; the 1-LSB dither
  breaks the period only slowly. Spurs of this kind belong in the loop's phase-noise check.
- No gate-level (synthesised netlist) simulation; the logic's flow and timing at 8.5 ns are the flow's.
