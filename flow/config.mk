# Back-off controller on the stock flow

export DESIGN_NAME = comla_ctrl
export DESIGN_NICKNAME = comla_ctrl
export PLATFORM = ihp-sg13g2

COMLA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(COMLA_FLOW)/../rtl/comla_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COMLA_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before the post-tree script runs
export COMLA_SDC = $(COMLA_FLOW)/constraint.sdc

# Floor plan wide enough for the platform's TopMetal1 and TopMetal2 straps
export DIE_AREA = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5
export PLACE_DENSITY = 0.60

# Slow and fast corners for repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the ports are budgeted against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COMLA_FLOW)/post_cts.tcl

# Tracks on the cells' grid, and a lighter routing adjustment
export MAKE_TRACKS = $(COMLA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(COMLA_FLOW)/fastroute.tcl

# Leave the decap cells out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
