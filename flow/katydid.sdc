# katydid_ctrl constraints, ns, crossings of doc/crossings.md

# clocks
# reference, 100 MHz
create_clock -name REF -period 10.0 [get_ports ref_clk]
# pfd delay line, 1.5 ns
create_clock -name REF_DLY -period 10.0 -waveform {1.5 6.5} [get_ports ref_dly]
# divider, modulus 23 at 5.25 GHz is 8.76 ns (F2)
create_clock -name FDIV -period 8.5 [get_ports fdiv]
# matched delay line
create_clock -name FDIV_DLY -period 8.5 -waveform {1.5 5.75} [get_ports fdiv_dly]
# monitor counts, LO / 64 at 2.480 GHz, virtual
create_clock -name CNT_I -period 25.8
create_clock -name CNT_Q -period 25.8
# monitor clock, LO_IP / 16, 6.45 ns at 2.480 GHz
create_clock -name IQCLK -period 6.4 [get_ports iq_clk]

# clock gates: dlclkp arcs, no generated clocks

# derate and uncertainty
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_clock_uncertainty 0.1 [get_clocks {REF REF_DLY FDIV FDIV_DLY IQCLK}]

# crossings
# 1 race flag
set_false_path -from [get_clocks FDIV] -to [get_clocks REF]
# 3 gray miss count
set_false_path -from [get_clocks FDIV_DLY] -to [get_clocks REF]
# 4 monitor counts
set_clock_groups -asynchronous -group [get_clocks {CNT_I CNT_Q}] -group [get_clocks {REF REF_DLY FDIV FDIV_DLY}]
# 5 iq_en as iqclk reset
set_false_path -from [get_clocks REF] -to [get_clocks IQCLK]
# 6 search done and reading
set_false_path -from [get_clocks IQCLK] -to [get_clocks REF]
# 2 divider word, first fdiv 5 + 6.0 ns after the load
set_max_delay 10.0 -from [get_clocks REF] -to [get_clocks FDIV]
# 2a fdiv flop resets, inside 6.0 ns to the first fdiv
set_max_delay 5.0 -from [get_clocks REF] -to [all_registers -clock [get_clocks {FDIV FDIV_DLY}] -async_pins]
# 3a s_ud reset release, second ref_dly edge
set_multicycle_path 2 -setup -from [get_clocks REF] -to [all_registers -clock [get_clocks REF_DLY] -async_pins]
set_multicycle_path 1 -hold -from [get_clocks REF] -to [all_registers -clock [get_clocks REF_DLY] -async_pins]

# inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# register bus, 3 ns outside
set_input_delay 3.0 -clock REF [get_ports {bus_we bus_addr[*] bus_wdata[*]}]
# monitor comparators, 1.0 ns after iqclk's fall
set_input_delay 1.0 -clock IQCLK -clock_fall [get_ports {iq_cmpa iq_cmpb}]
# pfd up, dn, 0.3 ns; pairings the pfd cannot make cut
set_input_delay 0.3 -clock REF [get_ports {up dn}]
set_input_delay 0.3 -clock FDIV -add_delay [get_ports dn]
set_false_path -from [get_clocks REF] -through [get_ports dn] -to [get_clocks FDIV_DLY]
set_false_path -from [get_clocks FDIV] -through [get_ports dn] -to [get_clocks REF_DLY]
# monitor counts
set_input_delay 0.0 -clock CNT_I [get_ports iq_cnt_i]
set_input_delay 0.0 -clock CNT_Q [get_ports iq_cnt_q]
# asynchronous levels into sync2
set_false_path -from [get_ports {amp_hi tune_lo tune_hi rst_n}]

# outputs
set_load 0.02 [all_outputs]
# register bus read
set_output_delay 3.0 -clock REF [get_ports {bus_rdata[*]}]
# block levels, 1 ns of wire
set_output_delay 1.0 -clock REF [get_ports {band[*] amp[*] tgt[*] det_en det_clk icp[*] vt_hold cp_en mmd_rstn
    bias_en lock lol amp_err band_err iq_en}]
# taps, dac 0.43 ns at ss_hot
set_output_delay 0.6 -clock IQCLK -clock_fall [get_ports {iq_tapa[*] iq_tapb[*]}]
# sel, 1.10 ns at ss_hot, two cycles (C_SELW)
set_output_delay 1.2 -clock IQCLK -clock_fall [get_ports iq_sel]
set_multicycle_path 2 -setup -to [get_ports iq_sel]
set_multicycle_path 1 -hold -to [get_ports iq_sel]
# modulus word, 2 ns for the mmd load
set_output_delay 2.0 -clock FDIV [get_ports {p[*]}]
