export DESIGN_NAME = amebrx_seq
export PLATFORM    = ihp-sg13g2

# DESIGN_CONFIG must be an absolute path, because the flow runs from its own folder
SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_PROJECT_DIR := $(abspath $(SEQ_FLOW_DIR)/..)

export VERILOG_FILES = $(SEQ_PROJECT_DIR)/rtl/amebrx_seq.sv
export SDC_FILE      = $(SEQ_FLOW_DIR)/constraint.sdc

# the post-CTS hook reads the constraints again once the tree is built, when SDC_FILE is no longer set
export SEQ_SDC_FILE = $(SDC_FILE)

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl

# clock tree, within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, against port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
