# behavioural loop model, model/README.md
# usage: make model | model-check | model-step | model-plots | model-vco-banded | model-bench [CORNER=tt]
MODEL_DIR    := build/model
MODEL_MASH   := rtl/mash2.sv
MODEL_FRAC26 := 838861
MODEL_NGSPICE := ngspice -b

.PHONY: model model-check model-step model-plots model-vco-banded model-bench
CORNER ?= tt

model: $(MODEL_DIR)/vco.osdi $(MODEL_DIR)/vco_banded.osdi $(MODEL_DIR)/vco_lc.osdi $(MODEL_DIR)/mmd_$(MODEL_FRAC26).vvp

$(MODEL_DIR)/%.osdi: model/%.va
	@mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

$(MODEL_DIR)/mmd_%.vvp: model/mmd_model.sv $(MODEL_MASH)
	@mkdir -p $(MODEL_DIR)
	iverilog -g2012 -o $@ -Pmmd_model.FRAC=$* $^

# from the repository root
model-check: model
	@$(MODEL_NGSPICE) model/pll_model.sp > $(MODEL_DIR)/pll_model.log 2>&1 || \
	  { tail -5 $(MODEL_DIR)/pll_model.log; echo "model-check: ngspice failed"; exit 1; }
	@grep -E '^(vtune_settled|v_c1|v_c2|v_c3|pfd_error_model_ns|div_ref_mean_ns) = ' $(MODEL_DIR)/pll_model.log
	@awk '/^pfd_error_model_ns = /{e=$$3; f=1} /^vtune_settled = /{v=$$3; g=1} \
	  END{ if (!f || !g) {print "model-check: no pfd_error_model_ns or vtune_settled"; exit 1} \
	  if (e+0 >= 1.0) {print "model-check: not locked, |REF - FDIV| " e " ns"; exit 1} \
	  if (v+0 < 0.4 || v+0 > 1.4) {print "model-check: VTUNE " v " V outside the 0.4..1.4 V window"; exit 1} \
	  print "model-check: locked" }' $(MODEL_DIR)/pll_model.log

# step copy, ref_step 1 ns
$(MODEL_DIR)/pll_step.sp: model/pll_model.sp mk/model.mk
	@mkdir -p $(MODEL_DIR)
	sed -e 's/^\.param ref_step = 0 /.param ref_step = 1n/' \
	    -e 's#^pre_osdi \.\./build/model/#pre_osdi #' $< > $@
	@grep -q '^\.param ref_step = 1n' $@ || { echo "model-step: ref_step line not found"; rm -f $@; exit 1; }

model-step: model $(MODEL_DIR)/pll_step.sp
	@$(MODEL_NGSPICE) $(MODEL_DIR)/pll_step.sp > $(MODEL_DIR)/pll_step.log 2>&1 || \
	  { tail -5 $(MODEL_DIR)/pll_step.log; echo "model-step: ngspice failed"; exit 1; }
	@grep -E '^step_[a-z0-9_]+ = ' $(MODEL_DIR)/pll_step.log

# plot decks
MODEL_WAVES := v(vtune) v(cpout) v(vc2)
$(MODEL_DIR)/pll_settle_w.sp: model/pll_model.sp mk/model.mk
	@mkdir -p $(MODEL_DIR)
	sed -e 's#^run$$#run\nwrdata $(MODEL_DIR)/pll_settle.txt $(MODEL_WAVES)#' \
	    -e 's#^pre_osdi \.\./build/model/#pre_osdi #' $< > $@
$(MODEL_DIR)/pll_step_w.sp: $(MODEL_DIR)/pll_step.sp
	sed -e 's#^run$$#run\nwrdata $(MODEL_DIR)/pll_step.txt $(MODEL_WAVES)#' $< > $@

model-plots: model $(MODEL_DIR)/pll_settle_w.sp $(MODEL_DIR)/pll_step_w.sp model/plot_model.py
	@mkdir -p doc/plots
	$(MODEL_NGSPICE) $(MODEL_DIR)/pll_settle_w.sp > $(MODEL_DIR)/pll_settle_w.log 2>&1
	$(MODEL_NGSPICE) $(MODEL_DIR)/pll_step_w.sp > $(MODEL_DIR)/pll_step_w.log 2>&1
	python3 model/plot_model.py $(MODEL_DIR)/pll_settle.txt $(MODEL_DIR)/pll_step.txt \
	  doc/plots/model_lock.png doc/plots/model_step.png \
	  $$(awk '/^step_time_us = /{print $$3*1e-6}' $(MODEL_DIR)/pll_step_w.log) "make model-plots at $$(git rev-parse --short HEAD)"

model-vco-banded: $(MODEL_DIR)/vco_banded.osdi
	@$(MODEL_NGSPICE) model/vco_banded_check.sp 2>&1 | grep -E '^(band|fmid|kv)'

model-bench: netlists
	signoff sim signoff/katydid.toml model --corner $(CORNER) --out build/out-model-$(CORNER)

# cold-start plot
# usage: make model-coldstart-plot [CORNER=tt] [LO=cs26tx]
LO ?= cs26tx
model-coldstart-plot:
	@d=build/out-model-$(CORNER)/spec/model/$(CORNER)/$(LO); test -f $$d/$(LO).sp || \
	  { echo "no $$d/$(LO).sp: run make model-bench CORNER=$(CORNER) first"; exit 1; }; \
	sed -e 's#^run$$#run\nset wr_singlescale\nset wr_vecnames\nwrdata coldstart_wave.txt v(vtune) v(vband) v(vamp) v(vlock) v(vbias)#' \
	  $$d/$(LO).sp > $$d/$(LO)_w.sp && cd $$d && ngspice -b $(LO)_w.sp -o $(LO)_w.log > /dev/null && cd - > /dev/null && \
	python3 model/plot_coldstart.py $$d/coldstart_wave.txt doc/plots/model_coldstart_$(LO).png \
	  "cold start through the model, $(LO), $(CORNER) fit ($(or $(RUN),make model-bench CORNER=$(CORNER)))"
