# logic benches, synthesis and d_cosim images, doc/notes/logic.md
# usage: make rtl-tests | rtl-synth | rtl-plot | cosim-check | iqmon-cosim-check
IVERILOG   ?= iverilog
VVP        ?= vvp
IVFLAGS    := -g2012 -Wall

# one bench a module, tb/<name>_tb.sv
RTL_TESTS     := mash2 iq_mon ctrl ctrl_lock
RTL_SRC_mash2 := rtl/mash2.sv
RTL_SRC_iq_mon := rtl/iq_mon.sv rtl/sync2.sv rtl/ckgate.sv
RTL_SRC_ctrl  := $(wildcard rtl/*.sv)

RTL_TB_VVP := $(patsubst %,build/rtl/%_tb.vvp,$(RTL_TESTS))

.PHONY: rtl-tests cosim-check iqmon-cosim-check rtl-synth rtl-plot

build/rtl/mash2_tb.vvp: tb/mash2_tb.sv $(RTL_SRC_mash2)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s mash2_tb -o $@ $< $(RTL_SRC_mash2)

# monitor logic alone
build/rtl/iq_mon_tb.vvp: tb/iq_mon_tb.sv tb/iq_monitor_beh.sv $(RTL_SRC_iq_mon)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s iq_mon_tb -o $@ tb/iq_mon_tb.sv tb/iq_monitor_beh.sv $(RTL_SRC_iq_mon)

# logic bench around tb/pll_model.sv
build/rtl/ctrl_tb.vvp: tb/ctrl_tb.sv tb/pll_model.sv tb/iq_monitor_beh.sv $(RTL_SRC_ctrl)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s ctrl_tb -o $@ tb/ctrl_tb.sv tb/pll_model.sv tb/iq_monitor_beh.sv $(RTL_SRC_ctrl)

# lock bench, also for the flow's power
build/rtl/ctrl_lock_tb.vvp: tb/ctrl_lock_tb.sv tb/pll_model.sv tb/iq_monitor_beh.sv $(RTL_SRC_ctrl)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s ctrl_lock_tb -o $@ tb/ctrl_lock_tb.sv tb/pll_model.sv tb/iq_monitor_beh.sv $(RTL_SRC_ctrl)

# all benches, failures lines only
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

# mash2 image, FRAC 0..1048575
build/cosim/mash2_cosim_%.vvp: tb/mash2_cosim.sv rtl/mash2.sv
	@case "$*" in (*[!0-9]*|'') echo "FRAC must be a decimal integer, not $*"; exit 1;; esac
	@[ "$*" -le 1048575 ] || { echo "FRAC $* is above 2^20 - 1"; exit 1; }
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s mash2_cosim -P mash2_cosim.FRAC=$* -o $@ tb/mash2_cosim.sv rtl/mash2.sv

# d_cosim against the rtl bench, 300 cycles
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

# monitor image and its check deck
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

# logic image, build/cosim/ctrl_cosim_<CHAN>_<TX>_<TGT>.vvp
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

# yosys with slang, no latch, not in CI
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

# cold-start plot, doc/plots/logic_coldstart.png
rtl-plot: build/rtl/ctrl_tb.vvp tb/plot_coldstart.py
	@$(VVP) -n build/rtl/ctrl_tb.vvp +trace=build/rtl/coldstart.txt > build/rtl/ctrl_tb_plot.log 2>&1 || \
	  { tail -3 build/rtl/ctrl_tb_plot.log; echo "rtl-plot: the bench stopped"; exit 1; }
	@python3 tb/plot_coldstart.py build/rtl/coldstart.txt doc/plots/logic_coldstart.png "make rtl-plot at $$(git rev-parse --short HEAD)"
