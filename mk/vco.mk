# Oscillator area (coil, lc_vco, amp_reader): explicit leaf prerequisites of the cell netlists.
# The pattern rule's $$(patsubst xschem/%.sch,...) has its % replaced by the stem before the second
# expansion, so it lists no leaves; these lines list them (their netlists join $^ of that recipe).
build/cells/coil.sp: $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/coil/*.sch))
build/cells/lc_vco.sp: $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/lc_vco/*.sch))
build/cells/amp_reader.sp: $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/amp_reader/*.sch))
