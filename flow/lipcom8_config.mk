# Paths here are absolute because make runs inside the flow's own folder.
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = lipcom8_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lipcom8_trim.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/lipcom8_constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Timing repair at both corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# Clock tree
# Liberty limits every net to a fanout of 8, clock nets included, so the leaf
# clusters stay at 8 sinks and the root gets buffers along its run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid. run.sh writes the same tracks and
# layer adjustment as for the single channel.
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Fill cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill
export USE_FILL = 1

# Slack of each corner on the extracted final layout
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/corner_slack.tcl
