# ORFS design configuration of lortherm_logic (make -C $FLOW_HOME DESIGN_CONFIG=this file)

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = lortherm_logic
export DESIGN_NICKNAME = lortherm_logic
export PLATFORM = ihp-sg13g2

# sources
# The file list is read from mk/logic.mk, which cannot be included here because its
# targets would join the flow's.
LOGIC_RTL := $(shell sed -n 's/^LOGIC_RTL := //p' $(PROJECT_DIR)/mk/logic.mk)
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(LOGIC_RTL))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, where decap cells clash with the wires, so only the
# plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# corners
# The flow repairs both corners at once, with a hold margin that covers the 5 % derate of
# flow/sta.tcl.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Detailed routing stops after this many passes instead of running on.
export DETAILED_ROUTE_END_ITERATION = 30
