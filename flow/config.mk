export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = rakezoom_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(RAKEZOOM_FLOW)/../rtl/fine_weight_pkg.sv \
                       $(RAKEZOOM_FLOW)/../rtl/sar_search.sv \
                       $(RAKEZOOM_FLOW)/../rtl/sequencer.sv
export SDC_FILE      = $(RAKEZOOM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, as the sign-off times them
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan: the power ring needs a core of 100 um or more
export DIE_AREA   = 0 0 230 230
export CORE_AREA  = 20 20 210 210
export PLACE_DENSITY = 0.60

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(RAKEZOOM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(RAKEZOOM_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1
