SHELL := /bin/bash
# a recipe that pipes a run into its record fails with the run
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/adc.toml
SLICE_CONFIG := signoff/slice.toml
LADDER_CONFIG := signoff/ladder.toml
CORE_CONFIG := signoff/core.toml
REVIEW := review/review.toml
export TMPDIR ?= /tmp

# mk/logic.mk comes before all and would otherwise give the default goal
.DEFAULT_GOAL := all

# one whole-converter run on the drawn slice holds up to 1.09 GB; signoff gets one job per core, and per
# 1.5 GB of memory
# on a smaller machine
CORES ?= $(shell awk -v cpus=$$(nproc) '/^MemTotal/ { n = int($$2 / 1500000); if (n > cpus) n = cpus; if (n < 1) n = 1; print n }' /proc/meminfo)

include mk/logic.mk
include mk/layout.mk

.PHONY: all netlist sim test unit pending signoff clean

all: netlist logic layout extract

netlist: analog/adc.sp analog/core.sp

analog/adc.sp: scripts/gen_adc.py analog/wire_loads.txt
	$(PYTHON) scripts/gen_adc.py > $@

analog/core.sp: scripts/gen_adc.py
	$(PYTHON) scripts/gen_adc.py --core > $@

# whole converter at the typical corner: calibrate, convert the ramp, print codes and DNL
sim: all
	$(SIGNOFF) sim $(CONFIG) adc_ramp --corner tt --samples 0
	$(PYTHON) meas/adc_ramp.py build/signoff/adc.sim.adc_ramp/spec/adc_ramp/tt

unit:
	$(PYTHON) -m pytest -q tests

# the drawn slice, ladder and core run beside the converter, since their few short runs fit the
# converter's idle cores; the logs are printed when all have ended, the converter's last, so its verdict
# is the last line
signoff: all
	@mkdir -p build
	$(SIGNOFF) run -j $(CORES) $(SLICE_CONFIG) > build/signoff-slice.log 2>&1 & slice=$$!; \
	$(SIGNOFF) run -j $(CORES) $(LADDER_CONFIG) > build/signoff-ladder.log 2>&1 & ladder=$$!; \
	$(SIGNOFF) run -j $(CORES) $(CORE_CONFIG) > build/signoff-core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run -j $(CORES) $(CONFIG) > build/signoff-adc.log 2>&1; converter=$$?; \
	wait $$slice; drawn=$$?; wait $$ladder; strip=$$?; wait $$core; macro=$$?; \
	cat build/signoff-slice.log build/signoff-ladder.log build/signoff-core.log build/signoff-adc.log; \
	test $$drawn -eq 0 && test $$strip -eq 0 && test $$macro -eq 0 && test $$converter -eq 0

pending:
	@echo "open items (signoff/pending):"; cat signoff/pending

test: all unit pending signoff

include mk/review.mk
include mk/extract.mk
include model/model.mk
include model/params.mk

clean:
	rm -rf build
