# Donresi logic on sky130hd, stock OpenROAD-flow-scripts

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = donresi_control
export DESIGN_NICKNAME = donresi
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/donresi_control.sv $(PROJECT_DIR)/rtl/donresi_combine.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow corner as ss_cold, fast corner at the highest supply and lowest
# temperature, which is the fastest library for hold
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export NUM_CORES = 2
