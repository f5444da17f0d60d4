# Calibration logic, OpenROAD flow on IHP SG13G2

LUDVANE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LUDVANE_ROOT := $(abspath $(LUDVANE_FLOW)/..)

export DESIGN_NAME = ludvane_ctrl
export PLATFORM = ihp-sg13g2

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LUDVANE_ROOT)/rtl/ludvane_cal.sv $(LUDVANE_ROOT)/rtl/ludvane_ctrl.sv
export SDC_FILE = $(LUDVANE_FLOW)/ludvane_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export MAKE_TRACKS = $(LUDVANE_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LUDVANE_FLOW)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# fill
# The decap cells are left out, and the fillers go in ahead of detailed
# routing so that the router checks them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LUDVANE_FLOW)/fill.tcl

# report
export POST_FINAL_REPORT_TCL = $(LUDVANE_FLOW)/report.tcl
