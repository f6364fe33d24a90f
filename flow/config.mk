export DESIGN_NAME = offset_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/offset_cal.sv
export SDC_FILE = $(DESIGN_DIR)/offset_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SYNTHESIS

# corners
export CORNERS = slow fast
# synthesis maps against the slow liberty, where the comparator loop is tightest
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree, so timing is repaired after the sdc is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export OFFSET_CAL_SDC = $(SDC_FILE)

# the flow counts no unrouted nets of its own
export POST_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/route.tcl

# decaps left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl
