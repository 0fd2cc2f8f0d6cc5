# Pump area (pfd, cpump, loop_filter, bias_gen): explicit leaf prerequisites of the cell netlists.
# The pattern rule's $$(patsubst xschem/%.sch,...) has its % replaced by the stem before the second
# expansion, so it lists no leaves; these lines list them (their netlists join $^ of that recipe).
PUMP_BLOCKS := pfd cpump loop_filter bias_gen
$(foreach b,$(PUMP_BLOCKS),$(eval build/cells/$(b).sp: $$(patsubst xschem/%.sch,build/xschem/%.spice,$$(wildcard xschem/$(b)/*.sch))))

.PHONY: pump-cells
pump-cells: $(foreach b,$(PUMP_BLOCKS),$(if $(wildcard spice/$(b).spice),build/cells/$(b).sp))
