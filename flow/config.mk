# ORFS design configuration of the band-search logic on sky130hd

export DESIGN_NAME = vco_band_search
export DESIGN_NICKNAME = vco_band_search
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/vco_band_search.sv
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/read_clock_buffer.tcl
export CLOCK_BUFFER_FILE = $(FLOW_DIR)/vco_band_search_clock_buffer.v
export SDC_FILE = $(FLOW_DIR)/vco_band_search.sdc

# corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
