# drawn div2, magic in batch
# usage: make layout | layout-plot
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot
layout: build/layout/div2.gds

build/layout/div2.gds: layout/div2.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/div2.tcl </dev/null > build/layout/div2.log 2>&1 || \
	  { tail -20 build/layout/div2.log; echo "layout: magic failed (build/layout/div2.log)"; exit 1; }
	@test -s $@ || { tail -20 build/layout/div2.log; echo "layout: magic wrote no $@"; exit 1; }

layout-plot: build/layout/div2.gds layout/plot_layout.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot_layout.py build/layout/div2.gds doc/plots/div2_layout.png

# sign-off reads the div2 gds
test: layout
