# Sequencer on IHP SG13G2

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/sequencer.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Corners repaired by the flow
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Clock tree
# The Liberty fanout limit of 8 holds on the clock nets too, so each leaf
# buffer takes at most 8 flops and the root is buffered along its run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks
# The platform's tracks miss the cells' pin grid, which slows detailed
# routing. These follow the site width (0.48 um) and a ninth of the row
# height (0.42 um), with the global router's layer adjustment at 0.3.
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decaps
# The flow fills after detailed routing, where the decaps' Metal1 inside the
# row would meet the routed Metal1.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
