FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/trim_ctrl.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# PORTS
# The stock flow buffers every input port, and one buffer on rst_n or load would then be shared
# by the three copies.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)keep.tcl

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' pin grid, which slows routing.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Filler without decap cells, and the platform's metal fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export NUM_CORES = 2

# COPIES APART
# A fence per copy, set again before each placing step for the cells that the flow adds
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(FLOW_DIR)copies.tcl
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)copies.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)copies.tcl
export POST_CTS_TCL = $(FLOW_DIR)copies_after_cts.tcl
