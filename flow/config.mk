# sbq_clkdiv on the stock sky130hd flow

export DESIGN_NAME = sbq_clkdiv
export PLATFORM    = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)../rtl/sbq_clkdiv.sv
export SDC_FILE      = $(FLOW_DIR)sbq_clkdiv.sdc

# Repair at both ends of the supply and temperature range: ss at 1.60 V and -40 C, ff at 1.95 V and -40 C
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold to 0.1 ns, so that the slack check's 5 % derate (0.95 early, 1.05 late)
# still leaves the removal of the reset at the fast corner positive
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

export SYNTH_ARGS = -noabc
export OR_SEED = 1
