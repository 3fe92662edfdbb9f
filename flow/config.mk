# Search logic on the stock ORFS flow, ihp-sg13g2
# FLOW_PROJECT is the project's root, set by run_flow.py.

export DESIGN_NAME = cal_search
export DESIGN_NICKNAME = cal_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/cal_search.sv
export SDC_FILE = $(FLOW_PROJECT)/flow/cal_search.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners with margin
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Build the clock tree
# Leaves of 8 at most, because Liberty limits every fanout to 8, the tree's too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cell grid
# Replace the tracks, because the platform's Metal1 to Metal5 tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl
export OR_SEED = 1

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
