PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = hublume_ctrl
export DESIGN_NICKNAME = hublume_ctrl
export PLATFORM        = ihp-sg13g2

# the flow takes every core of the machine unless told
export NUM_CORES = 2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/hublume_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# yosys' own reader also takes this file, but slang is what make check-rtl elaborates
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# timing repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# SDC_FILE is unset once the tree is built, so the post-tree script reads the SDC from here
export HUBLUME_SDC           = $(PROJECT_ROOT)/flow/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# the library's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal fill from the platform; the stock flow has no Activ or GatPoly fill
export USE_FILL = 1
