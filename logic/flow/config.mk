# Band search flow setup

FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_FOLDER := $(abspath $(FLOW_FOLDER)/../band_search)
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design and sources
export DESIGN_NAME = band_search
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(RTL_FOLDER)/*.sv))
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis target
# The flow would read the first -period in the SDC (clk, in ns) as picoseconds, so ABC is given
# the fdiv period here.
export ABC_CLOCK_PERIOD_IN_PS = 11000

# Machine share
export NUM_CORES = 2

# Slow and fast corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Repair margins
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the clock tree
# The SDC is sourced again there with propagated clocks, and the cts stage no longer sees
# SDC_FILE, so the path goes under a name of the flow's own.
export SKIP_CTS_REPAIR_TIMING = 1
export BAND_SEARCH_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl

# Padding around tie cells
# Every legalisation needs it, so each step that runs one sources the same script first.
export BAND_SEARCH_PADDING = $(FLOW_FOLDER)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(BAND_SEARCH_PADDING)
export PRE_CTS_TCL = $(BAND_SEARCH_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(BAND_SEARCH_PADDING)
