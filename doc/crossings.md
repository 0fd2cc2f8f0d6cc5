# Clock-domain crossings of the logic

The logic (`rtl/`) has three clock domains: **REF** (`ref_clk`, 100 MHz: registers, sequencer, calibration,
lock detector's counting, the I/Q monitor's sequence and count window), **FDIV** (`fdiv`, the multi-modulus
divider's output, 93..108 MHz in a race and 100 MHz in lock: the MASH and the race counter) and **IQCLK**
(`iq_clk`, the I/Q monitor's CLK, LO_IP / 16, 150..155 MHz, running only while IQ_EN is high: the monitor's
tap search). Two more clocks are each a fixed delay of one of them: **REF_DLY** (REF through the pfd's delay
line, about 1.5 ns) and **FDIV_DLY** (FDIV through the matched line). REF, FDIV and IQCLK have no fixed
phase relation, so every signal between them is a crossing; this is the whole list. The comparator outputs
(AMP_HI, TUNE_LO, TUNE_HI) are asynchronous levels from analog blocks and enter REF through two-flop
synchronisers (`rtl/sync2.sv`); they are not clock-domain crossings and are listed at the end.

| # | signal | from -> to | scheme | where |
|---|---|---|---|---|
| 1 | race flag (`race_cnt.done`) | FDIV -> REF | Sampled once: the REF side counts its own edges from the divider's release (MMD_RSTN rises on a REF edge) and takes `done` into a flop only at the 256th REF edge, then through a second flop; the decision is read one edge later. `done` is a level that only rises during a race, so the single sample is the race's outcome; a sample taken as `done` rises (a tie within a flop's aperture) resolves to either answer, both right for a tie. | `rtl/race_cnt.sv`, `rtl/ctrl_seq.sv` (S_RACE: `race_s1`, `race_s2`) |
| 2 | divider word (`div_word`: the channel's N, or a race word N + w_ofs, the search's, the sign race's, a fine trial's or the upper band's offset, with its integer part) | REF -> FDIV | Quasi-static: `div_word` loads only while MMD_RSTN is low and no release is pending (`mmd_run` low). MMD_RSTN low holds the divider, so FDIV does not toggle, and holds the MASH and the race counter in reset; the word is stable from the REF edge before the release until the divider is held again. The sequencer selects the word during the settle before each race and the cycle before each close. | `rtl/katydid_ctrl.sv` (`div_word`), `rtl/ctrl_seq.sv` (`word_sel`) |
| 2a | MMD_RSTN as the reset of the FDIV flops (MASH, race counter) | REF -> FDIV | Asynchronous assert; the release (on a rising REF edge for a race, on a falling one for the closed loop; MMD_RSTN is the OR of those two REF flops, which never change near the same edge) meets no FDIV edge, because the divider is held by the same signal and its first FDIV edge comes 15 I periods (about 6 ns) after the release. | `rtl/ctrl_seq.sv` (`rel_race`, `rel_loop`), `rtl/race_cnt.sv`, `rtl/mash2.sv` |
| 3 | early-divider miss (DN high at FDIV_DLY) | FDIV_DLY -> REF | Sampled at FDIV_DLY (s_fd) and counted at the next FDIV_DLY edge by a 3-bit Gray counter (one count a miss); REF takes the count through two flops and counts a miss in each REF cycle in which the synchronised count differs from the cycle before. One bit changes a miss, so any sample is the old or the new count. Two misses within one REF cycle count as one (it takes FDIV twice REF's rate, far from lock; the REF_DLY sample sees those cycles too). | `rtl/lock_det.sv` (`s_fd`, `g_f`, `g_s1`, `g_s2`, `g_old`) |
| 3a | late-divider miss (UP or DN high at REF_DLY) | REF_DLY -> REF | Not a crossing between unrelated clocks: REF_DLY is REF delayed about 1.5 ns, so the sample flop's output reaches the REF flop that reads it 8.5 ns later, a timed path. The REF flop is also the second stage for a sample taken as UP falls (metastable at REF_DLY) and gives it 8.5 ns to resolve. | `rtl/lock_det.sv` (`s_u`, `s_d`, their OR `s_ud`, `miss_ud`) |
| 4 | I/Q monitor's divide-by-64 counts CNT_I, CNT_Q | monitor (LO_IP / 64 and LO_QP / 64, 37.5..38.8 MHz, held low while IQ_EN = 0, first rising edge 32 LO periods after IQ_EN rises) -> REF | Each count is a square wave well below REF/2 (half period at least 12.9 ns, longer than a REF cycle, so every high phase is sampled at least once): a two-flop synchroniser each on REF, a rising-edge detector (the synchronised level against its value one REF cycle before), and REF-domain counters n_I, n_Q over the window: the REF edges 1..16 after IQ_EN rises, which count the rises up to about 140 ns after IQ_EN (a good LO 5 at 2.403 GHz, 5..6 at 2.480 GHz; Q at a third of the rate 2; stuck 0). A sample taken during an edge resolves to the old or the new level: the edge is counted one REF cycle early or late, which moves a count only at the window's end, where the fifth I edge of channel 11 has 20 ns to spare. VALID = n_I >= 5 and abs(n_I - n_Q) <= 1. IQ_EN stays low at least 3 REF cycles before it rises again, so the synchronisers hold the chains' low level when a window opens. | `rtl/iq_mon.sv` (`u_s_ci`, `u_s_cq`, `ci_d`, `cq_d`, `n_i`, `n_q`, `win_ok`), instance `u_iq` in `rtl/katydid_ctrl.sv` |
| 5 | I/Q monitor's start: IQ_EN as the IQCLK domain's reset | REF -> IQCLK | IQ_EN (a REF flop) clears the IQCLK domain asynchronously (the clear of a two-flop reset synchroniser on IQCLK, whose output resets the domain); the release goes through the synchroniser's two IQCLK flops. IQCLK does not run while IQ_EN is low (the block holds its count chain) and its first rising edge comes about 8 LO periods (3.3 ns) after IQ_EN rises, so the release meets the synchroniser's first edge with 3 ns to spare and the domain's first active edge is the third. Nothing else crosses from REF to IQCLK. | `rtl/iq_mon.sv` (`u_s_rst`, `rst_c_n`) |
| 6 | I/Q monitor's result: the search's done and reading | IQCLK -> REF | The IQCLK domain sets `done_c` on the same edge as it writes the reading `d_c` (the sum of the four taps, one IQCLK cycle after the last decision) and then holds both until IQ_EN falls. `done_c` enters REF through a two-flop synchroniser (`u_s_done`); the REF domain takes `d_c` only at the window's last edge and only when the synchronised done is high, two or more REF edges after `d_c` last moved, so every bit is stable when sampled. The synchronised done is in by REF edge 13 after IQ_EN at channel 11 receive (the search ends on the 16th IQCLK edge, about 103 ns), three cycles before the window ends. If it is not in at the window's end while the counts are good, the REF domain waits up to 32 REF cycles from IQ_EN and then ends with VALID 0; with I missing IQCLK never runs and the window's counts (n_I 0) end the measurement at cycle 16 with VALID 0. | `rtl/iq_mon.sv` (`done_c`, `d_c`, `u_s_done`, `done_s`, `reading`) |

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
MMD_RSTN, BIAS_EN, and the monitor's IQ_EN) or IQCLK flops (the monitor's IQ_TAPA, IQ_TAPB, IQ_SEL, reset
while IQ_EN is low), so none glitches; P is the FDIV domain's: the MASH's registered y plus the word's
integer part, which stands still while the divider runs (crossing 2).

Checked by the logic bench (`make -s rtl-tests`, `tb/ctrl_tb.sv`): crossing 1 by the closed-loop band
searches and by the ideal-FDIV cases race_fast_3, race_fast_1, race_slow_3, race_slow_1; crossing 2 by every
cold start and relock (the MASH runs the race and lock words); crossing 3 by early_5ns and fast_0p3 (and the
planted fault tests/faults/logic_ld_no_fdiv_dly.patch, which removes it and fails both); 3a by late_5ns. The
bench is RTL at zero delay: it shows the schemes' logic, not their metastability, which the flow's timing
(FDIV constrained at 8.5 ns) and these structures cover.

Crossings 4..6 are checked by the monitor's own bench (`tb/iq_mon_tb.sv`: EN -> VALID 16 REF cycles at
2.403 and 2.480 GHz, with the search's done in by cycle 13; counts 5 and 5 at 2.403 GHz; Q stuck, Q at a third
of the rate at four phases, I missing with IQCLK not running, LO at 2.0 GHz; the count streams delayed 0..15 ns
in 1 ns steps at both channels; a start during a measurement) and by the logic bench through the whole RTL at
channel 11 receive (`tb/ctrl_tb.sv` cases iq_count_ch11, iq_q_stuck, iq_q_third, iq_i_missing). The flow
times IQCLK at 6.4 ns and cuts only crossings 5 and 6 between it and REF (`flow/katydid.sdc`).
