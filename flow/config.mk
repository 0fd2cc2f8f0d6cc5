# ORFS design config of katydid_ctrl, doc/notes/flow.md
export DESIGN_NAME     = katydid_ctrl
export DESIGN_NICKNAME = katydid
export PLATFORM        = sky130hd

# KATYDID_ROOT from flow/flow.sh
export VERILOG_FILES = $(sort $(wildcard $(KATYDID_ROOT)/rtl/*.sv))
# slang, read_verilog -sv misses rtl/'s casts
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KATYDID_ROOT)/flow/katydid.sdc

# corners bounding ss_hot and ff_cold
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# margins beyond the 5 % derate
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# adders by abc, full-adder map 14 ns slow
export ADDER_MAP_FILE :=

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# clock tree: 0.62 of 1.71 mW in lock, clkbuf_16 0.93 of 2.02 (a0e2c2e)
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
