# Logic: the RTL benches (Icarus Verilog) and the d_cosim builds of the MASH for ngspice.
#   make rtl-tests      compile and run every RTL bench (mash2, iq_mon, ctrl, ctrl_lock); prints its lines in words and one
#                       "failures = N" line a bench (the sign-off's rtl bench runs make -s rtl-tests)
#   make build/cosim/mash2_cosim_<FRAC>.vvp
#                       the co-simulation image of mash2 at frac word FRAC (decimal, 0..1048575),
#                       for d_cosim simulation="ivlng" sim_args=["<abs path>/build/cosim/mash2_cosim_<FRAC>.vvp"]
#   make cosim-check    benches/cosim/mash2_cosim_check.sp in ngspice, and its output sequence compared
#                       cycle for cycle with the RTL bench's
#   make build/cosim/ctrl_cosim_<CHAN>_<TX>_<TGT>.vvp
#                       the co-simulation image of katydid_ctrl (tb/ctrl_cosim.sv: port order and register
#                       writes in its header) for channel CHAN (11..26), TX (1 transmit, 0 receive), TGT (0..7)
#   make build/cosim/iqmon_cosim.vvp
#                       the co-simulation image of iq_mon (tb/iqmon_cosim.sv: vector order and its own reset and
#                       start in its header), defaults SETTLE 1, WIN 16; the monitor and selftest benches
#                       compile their own copies with iverilog -s iqmon_cosim
#   make iqmon-cosim-check
#                       benches/cosim/iqmon_cosim_check.sp (the image around an ideal block of sources and
#                       gates, CLK at LO/16 of 2.403 GHz) in ngspice, Q 5.2 degrees late and then CNT_Q stuck:
#                       reading 42 valid, then reading 0 invalid; EN -> DONE 16 REF cycles in both
#   make rtl-plot       the logic bench with a trace of its channel 26 transmit cold start, and the plot
#                       doc/plots/logic_coldstart.png (tb/plot_coldstart.py, needs matplotlib; not in CI)
#   make rtl-synth      Yosys (read_slang, synth -top katydid_ctrl): fails on any latch or check problem
IVERILOG   ?= iverilog
VVP        ?= vvp
IVFLAGS    := -g2012 -Wall

# One bench a module: tb/<name>_tb.sv with the RTL files it needs.
RTL_TESTS     := mash2 iq_mon ctrl ctrl_lock
RTL_SRC_mash2 := rtl/mash2.sv
RTL_SRC_iq_mon := rtl/iq_mon.sv rtl/sync2.sv rtl/ckgate.sv
RTL_SRC_ctrl  := $(wildcard rtl/*.sv)

RTL_TB_VVP := $(patsubst %,build/rtl/%_tb.vvp,$(RTL_TESTS))

.PHONY: rtl-tests cosim-check iqmon-cosim-check rtl-synth rtl-plot

build/rtl/mash2_tb.vvp: tb/mash2_tb.sv $(RTL_SRC_mash2)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s mash2_tb -o $@ $< $(RTL_SRC_mash2)

# The monitor's logic alone, around the behavioural block tb/iq_monitor_beh.sv.
build/rtl/iq_mon_tb.vvp: tb/iq_mon_tb.sv tb/iq_monitor_beh.sv $(RTL_SRC_iq_mon)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s iq_mon_tb -o $@ tb/iq_mon_tb.sv tb/iq_monitor_beh.sv $(RTL_SRC_iq_mon)

# The logic's bench closes its loops around the behavioural analog model tb/pll_model.sv.
build/rtl/ctrl_tb.vvp: tb/ctrl_tb.sv tb/pll_model.sv tb/iq_monitor_beh.sv $(RTL_SRC_ctrl)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s ctrl_tb -o $@ tb/ctrl_tb.sv tb/pll_model.sv tb/iq_monitor_beh.sv $(RTL_SRC_ctrl)

# The logic in lock at channel 26 transmit, katydid_ctrl's ports only: the same bench runs the routed netlist for
# the flow's power (flow/flow.sh), with +vcd=FILE for the window's activity.
build/rtl/ctrl_lock_tb.vvp: tb/ctrl_lock_tb.sv tb/pll_model.sv tb/iq_monitor_beh.sv $(RTL_SRC_ctrl)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s ctrl_lock_tb -o $@ tb/ctrl_lock_tb.sv tb/pll_model.sv tb/iq_monitor_beh.sv $(RTL_SRC_ctrl)

# A bench passes through only its lines in words and its failures line; it fails (exit 1) if it did not
# compile, did not run to its end, printed no failures line, or printed any other line with an equals sign.
rtl-tests: $(RTL_TB_VVP)
	@for t in $(RTL_TESTS); do \
	  log=build/rtl/$${t}_tb.log; \
	  if ! $(VVP) -n build/rtl/$${t}_tb.vvp > $$log 2>&1; then \
	    grep -v '=' $$log; echo "rtl bench $$t stopped with an error"; exit 1; fi; \
	  grep -v '=' $$log | grep -v 'finish called at'; \
	  if grep '=' $$log | grep -qvE '^failures = [0-9]+$$'; then \
	    echo "rtl bench $$t printed a line with an equals sign that is not its failures line"; exit 1; fi; \
	  if [ "$$(grep -cE '^failures = [0-9]+$$' $$log)" != 1 ]; then \
	    echo "rtl bench $$t printed no single failures line"; exit 1; fi; \
	  grep -E '^failures = [0-9]+$$' $$log; \
	done

# The co-simulation image: the wrapper (clk, rst_n in; P = 8 + y out) with FRAC set by -P.
build/cosim/mash2_cosim_%.vvp: tb/mash2_cosim.sv rtl/mash2.sv
	@case "$*" in (*[!0-9]*|'') echo "FRAC must be a decimal integer, not $*"; exit 1;; esac
	@[ "$*" -le 1048575 ] || { echo "FRAC $* is above 2^20 - 1"; exit 1; }
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s mash2_cosim -P mash2_cosim.FRAC=$* -o $@ tb/mash2_cosim.sv rtl/mash2.sv

# The check deck runs frac 838861 (0.80) for 300 cycles; it reads the image by its path from the root.
COSIM_CHECK_FRAC := 838861
COSIM_CHECK_N    := 300
cosim-check: build/cosim/mash2_cosim_$(COSIM_CHECK_FRAC).vvp build/rtl/mash2_tb.vvp
	@mkdir -p build/cosim/check
	@if ! ngspice -b benches/cosim/mash2_cosim_check.sp > build/cosim/check/deck.log 2>&1; then \
	  grep -v '^seq ' build/cosim/check/deck.log | tail -20; echo "co-simulation check deck failed"; exit 1; fi
	@grep -v -e '^seq ' -e 'Reference value' build/cosim/check/deck.log | grep -A8 '^ncyc'
	@grep '^seq ' build/cosim/check/deck.log > build/cosim/check/cosim.seq
	@$(VVP) -n build/rtl/mash2_tb.vvp +seq=$(COSIM_CHECK_N) +frac=$(COSIM_CHECK_FRAC) | grep '^seq ' > build/cosim/check/rtl.seq
	@if [ "$$(wc -l < build/cosim/check/cosim.seq)" -eq $(COSIM_CHECK_N) ] && cmp -s build/cosim/check/cosim.seq build/cosim/check/rtl.seq; then \
	  echo "co-simulation output equals the RTL bench's over $(COSIM_CHECK_N) cycles"; \
	else echo "co-simulation output differs from the RTL bench's (build/cosim/check/*.seq)"; exit 1; fi

# The co-simulation image of the monitor's logic, and its check deck (run from the root; it names the image
# by its path): Q 5.2 degrees late, then a copy of the deck with CNT_Q stuck low.
build/cosim/iqmon_cosim.vvp: tb/iqmon_cosim.sv $(RTL_SRC_iq_mon)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s iqmon_cosim -o $@ tb/iqmon_cosim.sv $(RTL_SRC_iq_mon)

iqmon-cosim-check: build/cosim/iqmon_cosim.vvp benches/cosim/iqmon_cosim_check.sp
	@mkdir -p build/cosim/iqcheck
	@sed 's/^\.param qstuck = 0$$/.param qstuck = 1/' benches/cosim/iqmon_cosim_check.sp > build/cosim/iqcheck/qstuck.sp
	@grep -q '^\.param qstuck = 1$$' build/cosim/iqcheck/qstuck.sp || { echo "iqmon-cosim-check: qstuck line not found"; exit 1; }
	@for d in benches/cosim/iqmon_cosim_check.sp build/cosim/iqcheck/qstuck.sp; do \
	  log=build/cosim/iqcheck/$$(basename $$d .sp).log; \
	  if ! ngspice -b $$d > $$log 2>&1; then grep -E '^reading|error|failed' $$log; \
	    echo "iqmon-cosim-check: $$d failed ($$log)"; exit 1; fi; \
	  echo "$$d: $$(grep '^reading' $$log)"; \
	done
	@echo "iqmon-cosim-check: passed"

# The co-simulation image of the logic: stem CHAN_TX_TGT, e.g. build/cosim/ctrl_cosim_26_1_3.vvp.
build/cosim/ctrl_cosim_%.vvp: tb/ctrl_cosim.sv $(RTL_SRC_ctrl)
	@IFS=_ read -r c t g x <<< "$*"; \
	  case "$$c$$t$$g" in (*[!0-9]*|'') echo "want ctrl_cosim_<CHAN>_<TX>_<TGT>, not ctrl_cosim_$*"; exit 1;; esac; \
	  [ -z "$$x" ] || { echo "want ctrl_cosim_<CHAN>_<TX>_<TGT>, not ctrl_cosim_$*"; exit 1; }; \
	  [ "$$c" -ge 11 ] && [ "$$c" -le 26 ] || { echo "CHAN $$c is outside 11..26"; exit 1; }; \
	  [ "$$t" -le 1 ] || { echo "TX $$t is not 0 or 1"; exit 1; }; \
	  [ "$$g" -le 7 ] || { echo "TGT $$g is outside 0..7"; exit 1; }; \
	  mkdir -p $(dir $@); \
	  $(IVERILOG) $(IVFLAGS) -s ctrl_cosim -P ctrl_cosim.CHAN=$$c -P ctrl_cosim.TX=$$t -P ctrl_cosim.TGT=$$g \
	    -o $@ tb/ctrl_cosim.sv $(RTL_SRC_ctrl)

# Synthesis of the logic with Yosys's built-in slang front end; the log is build/rtl/synth.log. read_slang
# defines SYNTHESIS, so ckgate is the kit's clock gate cell, read as a black box from the typical library.
# Fails if Yosys fails, if check reports a problem, or if any latch cell is left. read_slang lowers an
# incompletely assigned always_comb to a multiplexer that feeds itself, which check reports as a logic
# loop (tried on a copy with a planted latch: 'found logic loop', rtl-synth failed). Not part of CI.
SC_HD_TT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
rtl-synth: $(RTL_SRC_ctrl)
	@mkdir -p build/rtl
	@[ -f "$(SC_HD_TT_LIB)" ] || { echo "rtl-synth: no typical library at $(SC_HD_TT_LIB) (PDK_ROOT)"; exit 1; }
	@yosys -p 'read_liberty -lib $(SC_HD_TT_LIB); read_slang $(RTL_SRC_ctrl); synth -top katydid_ctrl; check -assert; stat' > build/rtl/synth.log 2>&1 || \
	  { grep -iE 'error|problem' build/rtl/synth.log | head; echo "rtl-synth: yosys failed (build/rtl/synth.log)"; exit 1; }
	@if grep -qiE '\$$_?(d)?latch|Latch inferred' build/rtl/synth.log; then \
	  grep -iE 'latch inferred|\$$_?(d)?latch' build/rtl/synth.log | head; echo "rtl-synth: latch inferred"; exit 1; fi
	@grep -E 'Build succeeded' build/rtl/synth.log | tail -1
	@awk '/=== katydid_ctrl ===/{n=0; f=0} /^ +[0-9]+ +cells$$/{n=$$1} /^ +[0-9]+ +\$$_(S)?DFF/{f+=$$1} END{print n " generic cells, " f " flip-flops"}' build/rtl/synth.log
	@echo "rtl-synth: no latch, check passed"

# The cold-start plot of doc/plots (a generated file, committed with its generator tb/plot_coldstart.py).
rtl-plot: build/rtl/ctrl_tb.vvp tb/plot_coldstart.py
	@$(VVP) -n build/rtl/ctrl_tb.vvp +trace=build/rtl/coldstart.txt > build/rtl/ctrl_tb_plot.log 2>&1 || \
	  { tail -3 build/rtl/ctrl_tb_plot.log; echo "rtl-plot: the bench stopped"; exit 1; }
	@python3 tb/plot_coldstart.py build/rtl/coldstart.txt doc/plots/logic_coldstart.png "make rtl-plot at $$(git rev-parse --short HEAD)"
