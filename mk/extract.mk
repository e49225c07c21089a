EXTRACT_BUILD := build/layout
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: extract

extract: $(EXTRACT_BUILD)/slice_own.spice $(EXTRACT_BUILD)/core_own.spice

# magic stops a script at its first error, then reads stdin and exits 0, so stdin is closed and the
# netlist is looked for afterwards
$(EXTRACT_BUILD)/%_magic.spice: build/layout/%.gds layout/extract.tcl
	@mkdir -p $(@D)
	rm -f $@
	EXTRACT_LAYOUT=$< EXTRACT_CELL=$* EXTRACT_NETLIST=$@ \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(EXTRACT_BUILD)/$*_extract.log 2>&1 \
	  || { tail -n 20 $(EXTRACT_BUILD)/$*_extract.log >&2; exit 1; }
	@test -s $@ || { echo "no netlist from magic, see $(EXTRACT_BUILD)/$*_extract.log" >&2; exit 1; }

# the simulated netlist: parallel units merged, dummies and zero capacitors dropped, couplings under
# 0.1 fF grounded on both nets except those of the clocks and latch outputs into the latch and preamplifier
$(EXTRACT_BUILD)/slice_own.spice: $(EXTRACT_BUILD)/slice_magic.spice scripts/merge_units.py analog/slice.sp
	$(PYTHON) scripts/merge_units.py --prune $< $@

# the core's simulated netlist: parallel units merged, every capacitor kept
$(EXTRACT_BUILD)/core_own.spice: $(EXTRACT_BUILD)/core_magic.spice scripts/merge_units.py analog/core.sp
	$(PYTHON) scripts/merge_units.py --schematic analog/core.sp --cell core $< $@

.PHONY: wire-loads

# The top level's wire loads, from the core's extraction less the blocks' as the converter benches
# simulate them. The table is committed and read by scripts/gen_adc.py, so it is written only on request.
wire-loads: $(EXTRACT_BUILD)/core_own.spice $(EXTRACT_BUILD)/slice_own.spice \
		$(foreach cell,ladder bias clock,$(EXTRACT_BUILD)/$(cell)_magic.spice) scripts/wire_loads.py
	$(PYTHON) scripts/wire_loads.py $(EXTRACT_BUILD)/core_own.spice analog/wire_loads.txt \
	  $(foreach cell,core slice preamp trim_bank latch ladder bias clock,--schematic analog/$(cell).sp) \
	  --block slice=$(EXTRACT_BUILD)/slice_own.spice \
	  $(foreach cell,ladder bias clock,--block $(cell)=$(EXTRACT_BUILD)/$(cell)_magic.spice)

.PHONY: couplings

# couplings of clk and clkb into the two sides of the latch, from the merged netlist
couplings: $(EXTRACT_BUILD)/slice_own.spice
	$(PYTHON) scripts/net_report.py couplings $<
