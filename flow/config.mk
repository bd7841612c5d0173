# Skew detector on IHP SG13G2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = skew_detector
export DESIGN_NICKNAME = skew_detector
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/skew_detector.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The default frontend keeps signed ports, which OpenROAD's netlist reader rejects
export SYNTH_HDL_FRONTEND = slang

# Let repair swap the arithmetic architectures, which needs a hierarchical database
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

export NUM_CORES = 2

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Repair both corners, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cell grid and route with a looser layer adjustment.
# FASTROUTE_TCL is left empty, so the platform's script does not replace ROUTING_LAYER_ADJUSTMENT.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Decap cells placed after detailed routing break the routing rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
