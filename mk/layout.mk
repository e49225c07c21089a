LAYOUT_BUILD := build/layout
MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= python3

.PHONY: layout layout-png

layout: $(foreach cell,slice bias clock ladder core,$(LAYOUT_BUILD)/$(cell).gds) $(LAYOUT_BUILD)/core.lef

# the ladder's tap pins stand at the slice's own tap pin in every pitch
$(LAYOUT_BUILD)/ladder.gds: $(LAYOUT_BUILD)/slice.gds layout/floorplan.tcl

# the core places the drawn blocks and reads their pins from their labels
$(LAYOUT_BUILD)/core.gds: $(foreach cell,slice ladder bias clock,$(LAYOUT_BUILD)/$(cell).gds) layout/floorplan.tcl

# Every cell draws in build/layout/<cell> of its own, so the three can run in any order. magic
# returns 0 after a script error, so the log and the written GDS decide.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/$*.gds $(LAYOUT_BUILD)/$*.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1
	@if grep -q '^Error' $(LAYOUT_BUILD)/$*.log || [ ! -s $(LAYOUT_BUILD)/$*.gds ]; then \
	  tail -20 $(LAYOUT_BUILD)/$*.log >&2; echo "layout: no $*.gds from layout/$*.tcl" >&2; exit 1; fi
	@grep '^$*:' $(LAYOUT_BUILD)/$*.log

# the core's abstract for the level above
$(LAYOUT_BUILD)/core.lef: $(LAYOUT_BUILD)/core.gds layout/lef.tcl
	rm -f $@
	LEF_LAYOUT=$< LEF_CELL=core LEF_OUTPUT=$@ \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl < /dev/null > $(LAYOUT_BUILD)/core_lef.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/core_lef.log >&2; echo "layout: no core.lef" >&2; exit 1; }

layout-png: doc/plots/slice_layout.png doc/plots/core_layout.png

doc/plots/slice_layout.png: $(LAYOUT_BUILD)/slice.gds layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $< $@

doc/plots/core_layout.png: $(LAYOUT_BUILD)/core.gds layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $< $@ 1400
