# Clock-domain crossings of the logic

Three clock domains: **REF** (`ref_clk`, 100 MHz: registers, sequencer, calibration, the lock detector's
counts, the I/Q monitor's sequence and count window), **FDIV** (`fdiv`, 93..108 MHz in a race, 100 MHz in
lock: the MASH, the race counter) and **IQCLK** (`iq_clk`, LO_IP / 16, 150..155 MHz, only while IQ_EN: the
monitor's tap search). **REF_DLY** and **FDIV_DLY** are REF and FDIV through the pfd's matched 1.5 ns delay
lines. REF, FDIV and IQCLK have no fixed phase; this is the whole list of signals between them.

| # | signal | from -> to | scheme | where |
|---|---|---|---|---|
| 1 | race flag `race_cnt.done` | FDIV -> REF | `done` sampled once, at REF's 256th edge after the release, then a second flop; a sample as it rises is a tie, either answer right. | `race_cnt.sv`, `ctrl_seq.sv` (`race_s1`, `race_s2`) |
| 2 | divider word `div_word` | REF -> FDIV | Quasi-static: loads only while MMD_RSTN holds the divider, the MASH and the counter. | `katydid_ctrl.sv`, `ctrl_seq.sv` (`word_sel`) |
| 2a | MMD_RSTN as the FDIV flops' reset | REF -> FDIV | Asynchronous assert; the release meets no FDIV edge (the first comes 15 I periods, about 6 ns, later). | `ctrl_seq.sv` (`rel_race`, `rel_loop`) |
| 3 | early-divider miss (DN at FDIV_DLY) | FDIV_DLY -> REF | A 3-bit Gray count on FDIV_DLY through two REF flops; a change is a miss (two in one REF cycle count as one). | `lock_det.sv` (`s_fd`, `g_f`, `g_s1`, `g_s2`) |
| 3a | late-divider miss (UP or DN at REF_DLY) | REF_DLY -> REF | A timed 8.5 ns path; the REF flop also resolves a metastable sample. | `lock_det.sv` (`s_u`, `s_d`, `s_ud`) |
| 4 | monitor counts CNT_I, CNT_Q (LO / 64, 37.5..38.8 MHz, low while IQ_EN = 0) | monitor -> REF | Half period at least 12.9 ns: `sync2` each, rising-edge counts over REF edges 1..16 after IQ_EN (5 for a good LO, 2 for Q at f/3); an edge caught mid-way moves a count only at the window's end (20 ns to spare). | `iq_mon.sv` (`u_s_ci`, `u_s_cq`, `n_i`, `n_q`) |
| 5 | IQ_EN as the IQCLK domain's reset | REF -> IQCLK | IQ_EN clears a two-flop reset synchroniser on IQCLK, which starts 3.3 ns after IQ_EN rises. | `iq_mon.sv` (`u_s_rst`) |
| 6 | the search's done and reading | IQCLK -> REF | `done_c` set with `d_c`, both held; `done_c` through `sync2` (in by REF edge 13); REF takes `d_c` only at the window's end with done in. | `iq_mon.sv` (`done_c`, `d_c`, `u_s_done`) |

The band pick adds no crossing: each of its races is a crossing-1 race; its words reach FDIV only through
`div_word`. The Gray counter of crossing 3 is reset by REF's reset while the divider is held.

Outputs to the analog blocks are REF flops (BAND, AMP, TGT, DET_EN, DET_CLK, ICP, VT_HOLD, CP_EN, MMD_RSTN,
BIAS_EN, IQ_EN) or IQCLK flops (IQ_TAPA, IQ_TAPB, IQ_SEL, reset while IQ_EN is low); P is FDIV's (the MASH's
registered y plus the word's integer part).

Checks (`make -s rtl-tests`, RTL at zero delay): 1 by `race_fast_*`, `race_slow_*`; 2 by every cold start;
3 by `early_5ns`, `fast_0p3` and `tests/faults/logic_ld_no_fdiv_dly.patch`; 3a by `late_5ns`; 4..6 by
`tb/iq_mon_tb.sv` and the `iq_*` cases. Metastability rests on the structures and `flow/katydid.sdc`.

Asynchronous levels into REF (two-flop `sync2`, not domain crossings): AMP_HI (amp_reader's latch on
DET_CLK), TUNE_LO and TUNE_HI (the pump's window comparator). The power-on reset `rst_n` asserts
asynchronously and is released through `sync2` on REF.
