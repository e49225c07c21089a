LOGIC_RTL     := logic/adc_clock_gate.sv logic/adc_cal.sv logic/adc_encode.sv logic/adc_logic.sv
LOGIC_COSIM   := $(LOGIC_RTL) logic/adc_logic_cosim.sv
LOGIC_BENCH   := $(LOGIC_COSIM) logic/tb/adc_logic_tb.sv
LOGIC_WRAPPER := $(LOGIC_COSIM) logic/tb/adc_logic_cosim_tb.sv
LOGIC_BUILD   := build/logic
LOGIC_WIDTHS  := 1 15
IVERILOG      ?= iverilog
VVP           ?= vvp

.PHONY: logic logic-check flow power

logic: $(foreach channels,$(LOGIC_WIDTHS),$(LOGIC_BUILD)/adc_logic_cosim_$(channels).vvp)

$(LOGIC_BUILD)/adc_logic_cosim_%.vvp: $(LOGIC_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s adc_logic_cosim -P adc_logic_cosim.CHANNELS=$* -o $@ $(LOGIC_COSIM)

$(LOGIC_BUILD)/adc_logic_tb_%.vvp: $(LOGIC_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s adc_logic_tb -P adc_logic_tb.CHANNELS=$* -o $@ $(LOGIC_BENCH)

# the wrapper bench is named apart, since adc_logic_cosim_% would match it too
$(LOGIC_BUILD)/wrapper_tb_%.vvp: $(LOGIC_WRAPPER)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s adc_logic_cosim_tb -P adc_logic_cosim_tb.CHANNELS=$* -o $@ $(LOGIC_WRAPPER)

# both widths run, and their counts add up; a bench that gives no count stops the target
logic-check: $(foreach channels,$(LOGIC_WIDTHS),$(LOGIC_BUILD)/adc_logic_tb_$(channels).vvp $(LOGIC_BUILD)/wrapper_tb_$(channels).vvp)
	@failures=0; unknown=0; \
	for channels in $(LOGIC_WIDTHS); do \
	  log=$(LOGIC_BUILD)/adc_logic_tb_$$channels.log; \
	  wrapper_log=$(LOGIC_BUILD)/wrapper_tb_$$channels.log; \
	  $(VVP) -n $(LOGIC_BUILD)/adc_logic_tb_$$channels.vvp > $$log 2>&1 || { cat $$log >&2; exit 1; }; \
	  $(VVP) -n $(LOGIC_BUILD)/wrapper_tb_$$channels.vvp > $$wrapper_log 2>&1 || { cat $$wrapper_log >&2; exit 1; }; \
	  found=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
	  lost=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $$log); \
	  mapped=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$wrapper_log); \
	  if [ -z "$$found" ] || [ -z "$$lost" ]; then echo "no counts from $$log" >&2; exit 1; fi; \
	  if [ -z "$$mapped" ]; then echo "no count from $$wrapper_log" >&2; exit 1; fi; \
	  grep -h -v '^\(failures\|unknown_outputs\|channels\) = ' $$log $$wrapper_log | grep -v 'finish called' || true; \
	  echo "$$channels channel(s): $$found failures, $$lost unknown outputs, $$mapped wrapper failures"; \
	  failures=$$((failures + found + mapped)); unknown=$$((unknown + lost)); \
	done; \
	echo "failures = $$failures"; \
	echo "unknown_outputs = $$unknown"

flow:
	logic/flow/run.sh

# power of the routed design left by make flow, with the activity of a calibration and a conversion
power:
	logic/flow/power.sh
