LAYOUT_BUILD := build/layout
MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/slice.gds $(foreach cell,bias clock,$(LAYOUT_BUILD)/$(cell).gds $(LAYOUT_BUILD)/$(cell).mag)

# magic returns 0 after a script error, so the log and the written GDS decide
$(LAYOUT_BUILD)/slice.gds $(LAYOUT_BUILD)/slice.mag &: layout/slice.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/slice.gds $(LAYOUT_BUILD)/slice.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/slice.tcl < /dev/null > $(LAYOUT_BUILD)/slice.log 2>&1
	@if grep -q '^Error' $(LAYOUT_BUILD)/slice.log || [ ! -s $(LAYOUT_BUILD)/slice.gds ]; then \
	  tail -20 $(LAYOUT_BUILD)/slice.log >&2; echo "layout: no slice.gds from layout/slice.tcl" >&2; exit 1; fi
	@grep '^slice:' $(LAYOUT_BUILD)/slice.log

# the slice script clears every .mag in build/layout as it starts, so the other cells follow it and
# layout asks for their .mag files too
$(LAYOUT_BUILD)/%.gds $(LAYOUT_BUILD)/%.mag: layout/%.tcl layout/common.tcl | $(LAYOUT_BUILD)/slice.gds
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/$*.gds $(LAYOUT_BUILD)/$*.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1
	@if grep -q '^Error' $(LAYOUT_BUILD)/$*.log || [ ! -s $(LAYOUT_BUILD)/$*.gds ] || [ ! -s $(LAYOUT_BUILD)/$*.mag ]; then \
	  tail -20 $(LAYOUT_BUILD)/$*.log >&2; echo "layout: no $*.gds from layout/$*.tcl" >&2; exit 1; fi
	@grep '^$*:' $(LAYOUT_BUILD)/$*.log

layout-png: doc/plots/slice_layout.png

doc/plots/slice_layout.png: $(LAYOUT_BUILD)/slice.gds layout/slice_png.py
	$(PYTHON_EXE) layout/slice_png.py $< $@
