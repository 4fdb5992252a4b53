export DESIGN_NAME = trim_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_DIR)/../../rtl/trim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The flow repairs every listed corner, so hold is fixed at fast and setup at slow.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
