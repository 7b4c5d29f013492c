export DESIGN_NAME = decimator
export PLATFORM = ihp-sg13g2

FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_FILES)/../rtl/decimator.sv
export SDC_FILE = $(FLOW_FILES)/decimator.sdc
export DECIMATOR_SDC = $(SDC_FILE)
export LAYER_PARASITICS_FILE = $(FLOW_FILES)/derates.tcl

# FLOORPLAN
export DIE_AREA = 0 0 240 240
export CORE_AREA = 20 20 220 220
export PLACE_DENSITY = 0.5

# CORNERS
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# The kit's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port delays count from the registers' mean clock arrival, which exists only once the tree
# is built, so timing repair after the tree runs in the hook with the constraints read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FILES)/post_cts.tcl

# ROUTING
# The platform's tracks miss the cells' grid, which slows the detailed router.
export MAKE_TRACKS = $(FLOW_FILES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 10

# Decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
