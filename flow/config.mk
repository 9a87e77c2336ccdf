export DESIGN_NAME = rf_ctrl
export DESIGN_NICKNAME = rf_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/rf_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/rf_ctrl.sdc

# CORNERS
export CORNERS = slow fast

# FLOORPLAN
# The platform grid needs a core about 60 um wide for its TopMetal1 stripe.
export CORE_UTILIZATION = 18
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid, which slows the router down.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the CAPD tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# REPAIR
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# FILL
# The fill list leaves out the kit's decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
