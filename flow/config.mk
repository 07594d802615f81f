# am_seq through the kit's stock OpenROAD-flow-scripts (ihp-sg13g2)
export DESIGN_NAME     = am_seq
export DESIGN_NICKNAME = am_seq
export PLATFORM        = ihp-sg13g2

export AM_ROOT        := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES   = $(AM_ROOT)/rtl/am_seq.sv
export SDC_FILE        = $(AM_ROOT)/flow/constraint.sdc
# the SDC again after the tree; SDC_FILE is unset by then
export AM_SDC          = $(AM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow 1.08 V 125 C and fast 1.32 V -40 C, both repaired
export CORNERS         = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# about 50 registers: a small core, pins on its edges
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export CORE_MARGIN      = 17.5

# Liberty fanout limit 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the SDC read again (POST_CTS_TCL)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(AM_ROOT)/flow/post_cts.tcl

# tracks on the cells' grid, with a routing layer adjustment of 0.3
export MAKE_TRACKS      = $(AM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(AM_ROOT)/flow/fastroute.tcl

# fillers only: decaps left out
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

export TNS_END_PERCENT  = 100

# one thread: about 190 cells, where more threads only spin
export NUM_CORES        = 1
