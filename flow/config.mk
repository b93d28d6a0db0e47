BIST_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = igurin_bist
export DESIGN_NICKNAME = igurin_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BIST_FLOW_DIR)/../rtl/igurin_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BIST_FLOW_DIR)/constraint.sdc

# both corners repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the die leaves the platform's 17.5 um core margin for the power ring around a 100 um core
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(BIST_FLOW_DIR)/make_tracks.tcl

# clock tree
# the liberty fanout limit of 8 applies to clock buffers too
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(BIST_FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
