# Clock-domain crossings of the logic

The logic (`rtl/`) has two clock domains: **REF** (`ref_clk`, 100 MHz: registers, sequencer, calibration,
lock detector's counting) and **FDIV** (`fdiv`, the multi-modulus divider's output, 93..108 MHz in a race
and 100 MHz in lock: the MASH and the race counter). Two more clocks are each a fixed delay of one of
them: **REF_DLY** (REF through the pfd's delay line, about 1.5 ns) and **FDIV_DLY** (FDIV through the
matched line). REF and FDIV have no fixed phase relation before lock, so every signal between them is a
crossing; this is the whole list. The comparator outputs (AMP_HI, TUNE_LO, TUNE_HI) are asynchronous
levels from analog blocks and enter REF through two-flop synchronisers (`rtl/sync2.sv`); they are not
clock-domain crossings and are listed at the end.

| # | signal | from -> to | scheme | where |
|---|---|---|---|---|
| 1 | race flag (`race_cnt.done`) | FDIV -> REF | Sampled once: the REF side counts its own edges from the divider's release (MMD_RSTN rises on a REF edge) and takes `done` into a flop only at the 256th REF edge, then through a second flop; the decision is read one edge later. `done` is a level that only rises during a race, so the single sample is the race's outcome; a sample taken as `done` rises (a tie within a flop's aperture) resolves to either answer, both right for a tie. | `rtl/race_cnt.sv`, `rtl/ctrl_seq.sv` (S_RACE: `race_s1`, `race_s2`) |
| 2 | divider word (`div_word`: the channel's N, or a race word N + w_ofs, the search's, the sign race's, a fine trial's or the upper band's offset, with its integer part) | REF -> FDIV | Quasi-static: `div_word` loads only while MMD_RSTN is low and no release is pending (`mmd_run` low). MMD_RSTN low holds the divider, so FDIV does not toggle, and holds the MASH and the race counter in reset; the word is stable from the REF edge before the release until the divider is held again. The sequencer selects the word during the settle before each race and the cycle before each close. | `rtl/katydid_ctrl.sv` (`div_word`), `rtl/ctrl_seq.sv` (`word_sel`) |
| 2a | MMD_RSTN as the reset of the FDIV flops (MASH, race counter) | REF -> FDIV | Asynchronous assert; the release (on a rising REF edge for a race, on a falling one for the closed loop; MMD_RSTN is the OR of those two REF flops, which never change near the same edge) meets no FDIV edge, because the divider is held by the same signal and its first FDIV edge comes 15 I periods (about 6 ns) after the release. | `rtl/ctrl_seq.sv` (`rel_race`, `rel_loop`), `rtl/race_cnt.sv`, `rtl/mash2.sv` |
| 3 | early-divider miss (DN high at FDIV_DLY) | FDIV_DLY -> REF | Sampled at FDIV_DLY (s_fd) and counted at the next FDIV_DLY edge by a 3-bit Gray counter (one count a miss); REF takes the count through two flops and counts a miss in each REF cycle in which the synchronised count differs from the cycle before. One bit changes a miss, so any sample is the old or the new count. Two misses within one REF cycle count as one (it takes FDIV twice REF's rate, far from lock; the REF_DLY sample sees those cycles too). | `rtl/lock_det.sv` (`s_fd`, `g_f`, `g_s1`, `g_s2`, `g_old`) |
| 3a | late-divider miss (UP or DN high at REF_DLY) | REF_DLY -> REF | Not a crossing between unrelated clocks: REF_DLY is REF delayed about 1.5 ns, so the sample flop's output reaches the REF flop that reads it 8.5 ns later, a timed path. The REF flop is also the second stage for a sample taken as UP falls (metastable at REF_DLY) and gives it 8.5 ns to resolve. | `rtl/lock_det.sv` (`s_u`, `s_d`, their OR `s_ud`, `miss_ud`) |
| 4 | I/Q monitor's divide-by-64 counts CNT_I, CNT_Q | monitor (LO_IP / 64 and LO_QP / 64, 37.5..38.8 MHz, running while IQ_EN = 1) -> REF | Each count is a square wave well below REF/2 (half period at least 12.9 ns, longer than a REF cycle, so every high phase is sampled at least once): a two-flop synchroniser each on REF, a rising-edge detector (the synchronised level against its value one REF cycle before), and REF-domain counters n_I, n_Q over a window of WIN = 32 REF cycles from WSTART = 4 cycles after IQ_EN rises. A sample taken during an edge resolves to the old or the new level; either way the edge is counted once, one REF cycle early or late, so a count is off by at most one at each end of the window, which the valid range takes in: VALID = 11 <= n_I <= 13 and abs(n_I - n_Q) <= 1 (the LO range gives 12.02..12.40 periods in the window: 12 or 13 edges). CMP is no crossing: the block's comparator is clocked by REF itself (decides on the falling edge, holds until the next) and is read on the rising edge between, a half-cycle path. | `rtl/iq_mon.sv` (`u_s_ci`, `u_s_cq`, `ci_d`, `cq_d`, `n_i`, `n_q`, `win_ok`), instance `u_iq` in `rtl/katydid_ctrl.sv` |

The band pick (sign, fine SAR and upper-band races, `rtl/ctrl_seq.sv`) reads nothing new from FDIV: each of
its races is a crossing-1 race, one done flag sampled once; the SAR's code and every offset are REF
registers that reach FDIV only through `div_word` (crossing 2). A multi-bit FDIV count was not used (it would
resolve 1/256 of f, coarser than the pick needs).

The FDIV_DLY miss counter of crossing 3 is cleared by the REF domain's reset; while it is asserted the
divider is held (MMD_RSTN resets low), so FDIV_DLY is quiet when the reset is released.

Comparator levels into REF (two-flop `sync2`, no domain crossing): AMP_HI (amp_reader's comparator
latch, clocked by DET_CLK, itself a REF-derived flop output), TUNE_LO and TUNE_HI (the pump's window
comparator). The power-on reset `rst_n` is asserted asynchronously and released through `sync2` on REF.

Outputs to the analog blocks are REF flops (BAND, AMP, TGT, DET_EN, DET_CLK, ICP, VT_HOLD, CP_EN,
MMD_RSTN, BIAS_EN, and the monitor's IQ_EN, IQ_TAP, IQ_SEL), so none glitches; P is the FDIV domain's: the MASH's registered y plus the word's
integer part, which stands still while the divider runs (crossing 2).

Checked by the logic bench (`make -s rtl-tests`, `tb/ctrl_tb.sv`): crossing 1 by the closed-loop band
searches and by the ideal-FDIV cases race_fast_3, race_fast_1, race_slow_3, race_slow_1; crossing 2 by every
cold start and relock (the MASH runs the race and lock words); crossing 3 by early_5ns and fast_0p3 (and the
planted fault tests/faults/logic_ld_no_fdiv_dly.patch, which removes it and fails both); 3a by late_5ns. The
bench is RTL at zero delay: it shows the schemes' logic, not their metastability, which the flow's timing
(FDIV constrained at 8.5 ns) and these structures cover.

Crossing 4 is checked by the monitor's own bench (`tb/iq_mon_tb.sv`: counts 12 and 12 at 2.403 GHz, Q stuck,
Q at a third of the rate, I missing, LO at 2.0 GHz) and by the logic bench through the whole RTL at
channel 11 receive (`tb/ctrl_tb.sv` cases iq_count_ch11, iq_q_stuck, iq_q_third, iq_i_missing).
