# katydid_ctrl timing constraints (flow/config.mk). Clocks and crossings as rtl/ and doc/crossings.md give
# them; times in ns. Only crossings that doc/crossings.md gives a synchroniser are cut (false paths or
# asynchronous groups); the quasi-static REF -> FDIV paths keep a maximum delay.

# ---- clocks ---------------------------------------------------------------------------------------------
# REF: the 100 MHz reference.
create_clock -name REF -period 10.0 [get_ports ref_clk]
# REF_DLY: REF through the pfd's delay line, about 1.5 ns late (lock_det's sample of UP or DN).
create_clock -name REF_DLY -period 10.0 -waveform {1.5 6.5} [get_ports ref_dly]
# FDIV: the divider's output, 93..108 MHz in a race and 100 MHz in lock; 8.5 ns covers modulus 23 at the
# top of the VCO's range (23 / 5.25 GHz = 8.76 ns, review finding F2).
create_clock -name FDIV -period 8.5 [get_ports fdiv]
# FDIV_DLY: FDIV through the matched line (lock_det's Gray miss counter).
create_clock -name FDIV_DLY -period 8.5 -waveform {1.5 5.75} [get_ports fdiv_dly]
# CNT_I, CNT_Q: the monitor's LO / 64 (37.5..38.8 MHz; 25.8 ns at 2.480 GHz). They reach no clock pin, only
# sync2's first flop in iq_mon, so they are virtual clocks that launch the two inputs.
create_clock -name CNT_I -period 25.8
create_clock -name CNT_Q -period 25.8
# IQCLK: the monitor's CLK, LO_IP / 16 from the block (6.45 ns at 2.480 GHz), on its own input port; it
# clocks iq_mon's tap search and runs only while IQ_EN is high.
create_clock -name IQCLK -period 6.4 [get_ports iq_clk]

# Clock gates: the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1, rtl/ckgate.sv) in u_cg_seq (the
# sequencer and the divider word), u_cg_iq (the monitor's REF registers), u_regs.u_cg (the stored registers)
# on REF, and u_race.u_cg (the race counter) on FDIV. A gate's output is its source clock with the same
# waveform, propagated through the cell's CLK -> GCLK arc, so no generated clock: the crossings below hold
# for the gated registers as for the rest. Each enable (GATE) is timed by the cell's own setup and hold arcs
# against CLK's rising edge (clock_gating_integrated_cell latch_posedge): a whole cycle from the registers
# of its own clock that drive it, 7 ns from bus_we's port.

# 5 % derate: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_clock_uncertainty 0.1 [get_clocks {REF REF_DLY FDIV FDIV_DLY IQCLK}]

# ---- crossings (doc/crossings.md) ------------------------------------------------------------------------
# 1: race_cnt.done (FDIV) sampled once by ctrl_seq's race_s1, then race_s2 (REF). The only FDIV -> REF path.
set_false_path -from [get_clocks FDIV] -to [get_clocks REF]
# 3: the FDIV_DLY Gray miss count into g_s1, g_s2 (REF). The only FDIV_DLY -> REF path.
set_false_path -from [get_clocks FDIV_DLY] -to [get_clocks REF]
# 4: CNT_I and CNT_Q through sync2 into REF.
set_clock_groups -asynchronous -group [get_clocks {CNT_I CNT_Q}] -group [get_clocks {REF REF_DLY FDIV FDIV_DLY}]
# 5: IQ_EN (a REF flop) as the asynchronous clear of iq_mon's reset synchroniser on IQCLK (u_s_rst); the
#    release is taken through its two IQCLK flops. The only REF -> IQCLK path.
set_false_path -from [get_clocks REF] -to [get_clocks IQCLK]
# 6: the search's done (done_c) into sync2 on REF (u_s_done), and the reading d_c, which stands still from
#    the IQCLK edge before done_c rises, into the REF register that takes it after the synchronised done.
#    The only IQCLK -> REF paths.
set_false_path -from [get_clocks IQCLK] -to [get_clocks REF]
# 2 and 2a are quasi-static, not synchronised; each keeps a maximum delay from its REF edge in place of the
# unrelated clocks' edges (rtl/ctrl_seq.sv). The divider's first FDIV edge comes MMD_LAT = 15 I periods
# (6.0 ns at 2.48 GHz) after MMD_RSTN rises.
# 2: the word div_word into the MASH (and P). Before a race it stands still from the settle's first cycles;
#    before a close it loads with loop_req on a rising edge, MMD_RSTN rises on the falling edge after, and
#    the first FDIV edge comes 5 + 6.0 = 11 ns after the load: 10 ns.
set_max_delay 10.0 -from [get_clocks REF] -to [get_clocks FDIV]
# 2a: MMD_RSTN releasing the FDIV flops (recovery), and the REF-domain reset releasing lock_det's g_f while
#    the divider is held: 5 ns, inside the 6.0 ns to the first FDIV edge.
set_max_delay 5.0 -from [get_clocks REF] -to [all_registers -clock [get_clocks {FDIV FDIV_DLY}] -async_pins]
# 3a: REF_DLY -> REF (the sample s_ud read 8.5 ns later) stays timed. REF -> REF_DLY is the REF-domain reset
# releasing s_ud: a REF_DLY edge 1.5 ns after the release may find it still reset or take UP | DN, and the
# REF flop behind it resolves either; lock_det's window stays cleared while its enable is low, from reset
# until the first close (microseconds). So the release is timed to the second REF_DLY edge.
set_multicycle_path 2 -setup -from [get_clocks REF] -to [all_registers -clock [get_clocks REF_DLY] -async_pins]
set_multicycle_path 1 -hold -from [get_clocks REF] -to [all_registers -clock [get_clocks REF_DLY] -async_pins]

# ---- inputs ------------------------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# The register bus is the SoC's, on REF: 3 ns of the cycle outside the block each way.
set_input_delay 3.0 -clock REF [get_ports {bus_we bus_addr[*] bus_wdata[*]}]
# CMPA, CMPB of the I/Q monitor: its comparators decide on IQCLK's falling edge (1.0 ns allowed for the
# decision and the wire); read on the next rising edge.
set_input_delay 1.0 -clock IQCLK -clock_fall [get_ports {iq_cmpa iq_cmpb}]
# UP rises at a REF edge and DN at an FDIV edge (0.3 ns through the pfd); both fall at the pfd's reset.
# lock_det samples UP | DN at REF_DLY and DN at FDIV_DLY: each sample's own launch is timed, the pairings
# that the pfd cannot make (DN's FDIV launch at REF_DLY, its REF launch at FDIV_DLY) are cut. A sample taken
# as a pulse ends is the detector's decision, resolved by the REF flop behind it (crossings 3 and 3a).
set_input_delay 0.3 -clock REF [get_ports {up dn}]
set_input_delay 0.3 -clock FDIV -add_delay [get_ports dn]
set_false_path -from [get_clocks REF] -through [get_ports dn] -to [get_clocks FDIV_DLY]
set_false_path -from [get_clocks FDIV] -through [get_ports dn] -to [get_clocks REF_DLY]
# The monitor's counts (crossing 4), launched by their virtual clocks.
set_input_delay 0.0 -clock CNT_I [get_ports iq_cnt_i]
set_input_delay 0.0 -clock CNT_Q [get_ports iq_cnt_q]
# Asynchronous levels into sync2 (doc/crossings.md, last paragraphs): the comparators and the power-on reset.
set_false_path -from [get_ports {amp_hi tune_lo tune_hi rst_n}]

# ---- outputs -----------------------------------------------------------------------------------------------
set_load 0.02 [all_outputs]
# Register bus read data (a combinational read of bus_addr) back to the SoC.
set_output_delay 3.0 -clock REF [get_ports {bus_rdata[*]}]
# Levels to the analog blocks, all REF flops: 1 ns of wire.
set_output_delay 1.0 -clock REF [get_ports {band[*] amp[*] tgt[*] det_en det_clk icp[*] vt_hold cp_en mmd_rstn
    bias_en lock lol amp_err band_err iq_en}]
# TAPA, TAPB to the monitor, launched on IQCLK's rising edge: a DAC step settles to a quarter tap in 0.43 ns
# at ss_hot (benches/iqm_open.sp), before the comparators decide on the falling edge: 0.6 ns.
set_output_delay 0.6 -clock IQCLK -clock_fall [get_ports {iq_tapa[*] iq_tapb[*]}]
# SEL: 1.10 ns at ss_hot to a quarter tap through the multiplexers; iq_mon skips the decision after each SEL
# step (C_SELW), so SEL has a whole period more: a two-cycle path.
set_output_delay 1.2 -clock IQCLK -clock_fall [get_ports iq_sel]
set_multicycle_path 2 -setup -to [get_ports iq_sel]
set_multicycle_path 1 -hold -to [get_ports iq_sel]
# P to the multi-modulus divider, in the FDIV domain: 2 ns before the next FDIV edge for its modulus load.
set_output_delay 2.0 -clock FDIV [get_ports {p[*]}]
