# ORFS design configuration of the sequencer on ihp-sg13g2
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = gimslope_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/gimslope_seq.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both Liberty corners are loaded in every OpenROAD step, so repair and the
# final report see the slow and the fast corner together.
export CORNERS = slow fast

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so the leaf
# clusters stay at 8 sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The flow's own repair after CTS runs before the port budgets can follow the
# tree. post_cts.tcl sources the SDC again with the tree built and repairs
# then. SDC_FILE is erased before that step, so the path goes under our name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export GIMSLOPE_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decap cells left out of the fill, which then stays clean when placed before
# detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
