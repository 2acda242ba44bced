# tune_ctrl on ihp-sg13g2

export DESIGN_NAME = tune_ctrl
export DESIGN_NICKNAME = tune_ctrl
export PLATFORM = ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/tune_ctrl.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid, which slows the router down.
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack per corner and routing counts for benches/flow.py
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/final_checks.tcl
