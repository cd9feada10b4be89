export DESIGN_NAME     = pulse_seq
export DESIGN_NICKNAME = pulse_seq
export PLATFORM        = ihp-sg13g2

SEQ_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(SEQ_FLOW)../rtl/pulse_seq.sv
export SDC_FILE           = $(SEQ_FLOW)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs hold without the 5% derate of the timing check, so it keeps 0.1 ns in hand.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so they are made on its 0.48 by 0.42 pitch.
export MAKE_TRACKS   = $(SEQ_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW)fastroute.tcl

# FILL, NO DECAP CELLS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
