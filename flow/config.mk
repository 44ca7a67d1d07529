# OPHID logic in the stock OpenROAD flow

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ophid_logic
export DESIGN_NICKNAME = ophid_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ophid_logic.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis maps to the typical Liberty, about half as fast as the slow one, so ABC aims at
# half the period. Yosys' own prefix adders replace the kit's ripple of fa cells, whose
# carry takes 0.75 ns a bit at the slow corner.
export ABC_CLOCK_PERIOD_IN_PS = 10000
export ADDER_MAP_FILE :=

# Tools from the PATH, because the flow's own tools folder is empty here
export OPENROAD_EXE := $(shell command -v openroad)
export YOSYS_EXE := $(shell command -v yosys)
export NUM_CORES = 1

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan, placement and routing
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
