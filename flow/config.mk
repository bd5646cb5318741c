# trim_decoder through the stock OpenROAD flow, ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = trim_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timing at both ends, from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The core is kept wide enough for one pair of the platform's TopMetal stripes
# (13.6 um offset, 37.8 um apart, 2.2 um wide).
export DIE_AREA = 0 0 96.48 98.28
export CORE_AREA = 18.24 18.9 78.24 79.38
export PLACE_DENSITY = 0.3
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells can break M1.b on IHP, so the fill is plain filler cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tool limits
export MAX_REPAIR_TIMING_ITER = 10
export DETAILED_ROUTE_END_ITERATION = 10

# per-corner slack reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_reports.tcl
