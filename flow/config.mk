# DDC design configuration
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = ddc
export DESIGN_NICKNAME = ddc
export PLATFORM        = ihp-sg13g2

# Synthesis
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ddc.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# Timing corners
# The stock flow repairs one corner unless given both Liberty views.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree: clusters of 8 at most, and buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pin_access.tcl

# Detailed routing
# The router reuses the access points of global routing; the rest are ORFS's defaults.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# Fill
# No decap cells: added after routing, they can break spacing to wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reports
# The bench times the routed design itself, so the flow's metrics only add run time.
export SKIP_REPORT_METRICS = 1
