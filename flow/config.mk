# nowel_tally_logic on sg13g2_stdcell

export DESIGN_NAME = nowel_tally_logic
export DESIGN_NICKNAME = nowel_tally_logic
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

# Read the logic and its constraints
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,sequencer.sv dwa.sv decimator.sv nowel_tally_logic.sv)
export SDC_FILE = $(FLOW_SOURCE)/nowel_tally_logic.sdc

# Repair at both corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Size the core
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl

# The Liberty fanout limit of 8 binds the clock tree too. Clusters of 8 keep
# the leaves legal, and buffers every 50 um keep the root below 8 on this die.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Route
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells placed after detailed routing break the rules, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
