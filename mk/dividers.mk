# Dividers (div2, lo_buf, mmd): name each cell's xschem leaves as prerequisites, so the
# pattern rule's $^ carries them (inside a pattern rule's prerequisites '%' is the stem).
DIVIDER_CELLS := div2 lo_buf mmd
$(foreach b,$(DIVIDER_CELLS),$(eval build/cells/$(b).sp: $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/$(b)/*.sch))))
