# hw_logic on sky130hd

HOMINGWAKE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hw_logic
export DESIGN_NICKNAME = hw_logic
export PLATFORM = sky130hd

# Sources
# run_flow.py can point VERILOG_FILES at another list of the same top.
export VERILOG_FILES ?= $(addprefix $(HOMINGWAKE_ROOT)/rtl/, \
    hw_sync.sv hw_manchester.sv hw_correlator.sv hw_logic.sv)
export SDC_FILE = $(HOMINGWAKE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The stock flow repairs only the corners that it is given. Both are taken at
# -40 C, because on this logic the cells at 1.60 V were slower cold than hot
# and those at 1.95 V faster cold than hot.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Repeatable runs
export OR_SEED = 7
