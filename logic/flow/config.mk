LOGIC_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = adc_logic
export DESIGN_NICKNAME = adc_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(LOGIC_ROOT)/logic/adc_clock_gate.sv \
                       $(LOGIC_ROOT)/logic/adc_cal.sv \
                       $(LOGIC_ROOT)/logic/adc_encode.sv \
                       $(LOGIC_ROOT)/logic/adc_logic.sv
export SDC_FILE      = $(LOGIC_ROOT)/logic/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# nearest views to the slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 125 C) corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# the full-adder cells are slow at ss and -40 C, so adders are left to ABC
export ADDER_MAP_FILE :=
