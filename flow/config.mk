# velsense_seq on sky130hd

FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = velsense_seq
export DESIGN_NICKNAME = velsense_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/velsense_seq.sv
export SDC_FILE = $(FLOW_SOURCES)/velsense_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its period in ns, while ABC takes picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold 0.2 ns past zero, because the flow's layer RC estimate
# runs ahead of the min-RC extraction that the corner timing uses.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# A fixed die keeps at least one met4 and one met5 strap of the stock grid
# inside the core, which a utilisation-sized die of a few dozen cells does not.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32

# Run
export NUM_CORES = 1
export OR_SEED = 7
