# Logic: the RTL benches (Icarus Verilog) and the d_cosim builds of the MASH for ngspice.
#   make rtl-tests      compile and run every RTL bench; prints its lines in words and one
#                       "failures = N" line a bench (the sign-off's rtl bench runs make -s rtl-tests)
#   make build/cosim/mash2_cosim_<FRAC>.vvp
#                       the co-simulation image of mash2 at frac word FRAC (decimal, 0..1048575),
#                       for d_cosim simulation="ivlng" sim_args=["<abs path>/build/cosim/mash2_cosim_<FRAC>.vvp"]
#   make cosim-check    benches/cosim/mash2_cosim_check.sp in ngspice, and its output sequence compared
#                       cycle for cycle with the RTL bench's
IVERILOG   ?= iverilog
VVP        ?= vvp
IVFLAGS    := -g2012 -Wall

# One bench a module: tb/<name>_tb.sv with the RTL files it needs.
RTL_TESTS     := mash2
RTL_SRC_mash2 := rtl/mash2.sv

RTL_TB_VVP := $(patsubst %,build/rtl/%_tb.vvp,$(RTL_TESTS))

.PHONY: rtl-tests cosim-check

build/rtl/mash2_tb.vvp: tb/mash2_tb.sv $(RTL_SRC_mash2)
	@mkdir -p $(dir $@)
	@$(IVERILOG) $(IVFLAGS) -s mash2_tb -o $@ $< $(RTL_SRC_mash2)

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
