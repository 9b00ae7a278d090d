# Flow settings of cal_seq

export DESIGN_NAME     = cal_seq
export DESIGN_NICKNAME = cal_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(KT_ROOT)/rtl/cal_seq.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(KT_ROOT)/flow/constraint.sdc
# the SDC again after the clock tree (ORFS unsets SDC_FILE by then)
export KT_SDC              = $(KT_ROOT)/flow/constraint.sdc

# repair both Liberty corners, not the typical one alone
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# small die: about 80 cells, the core at 35% and the platform's 17.5 um ring margin
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# routing tracks on the cells' grid, and fewer global-routing resources
export MAKE_TRACKS   = $(KT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KT_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# timing repair after the tree with the port budgets at the mean clock arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KT_ROOT)/flow/post_cts.tcl

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
