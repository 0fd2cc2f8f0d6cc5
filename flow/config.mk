# katydid-lo: the logic (katydid_ctrl, rtl/*.sv) through the stock OpenROAD-flow-scripts on sky130hd.
# Read by ORFS as DESIGN_CONFIG (flow/flow.sh); every output goes under build/flow (WORK_HOME).
export DESIGN_NAME     = katydid_ctrl
export DESIGN_NICKNAME = katydid
export PLATFORM        = sky130hd

# KATYDID_ROOT is the repository's root, set by flow/flow.sh.
export VERILOG_FILES = $(sort $(wildcard $(KATYDID_ROOT)/rtl/*.sv))
# ORFS' own front end (read_verilog -sv) does not take the packed casts and functions of rtl/; Yosys'
# built-in slang reads them as make rtl-synth does.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KATYDID_ROOT)/flow/katydid.sdc

# Timing at the two library corners that bound the specification's ss_hot (1.71 V, 85 C) and ff_cold
# (1.89 V, -40 C): ss at 1.60 V and 100 C is slower, ff at 1.95 V and -40 C faster. Synthesis maps on the
# platform's typical library (LIB_FILES); placement, the tree and routing repair both corners.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair to 0.1 ns of hold slack (the 5 % derate of the SDC comes on top) and 0.1 ns of setup slack.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 2,000 cells and 385 flip-flops (make rtl-synth): a 40 % utilised core.
# The platform maps adders to full-adder cells (ADDER_MAP_FILE), ripple chains of 14 ns at the slow corner
# in the MASH; without it ABC maps them for delay.
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Clock tree of clkbuf_4 and clkbuf_8: CTS's own choice, clkbuf_16 throughout, carried 0.93 mW of the 2.02 mW
# in lock (the ungated REF and FDIV trees at 100 MHz); with these 0.62 of 1.71 mW, setup slack 0.119 ns
# against 0.054 (a0e2c2e, ORFS finish and the lock bench's VCD, run by hand).
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
