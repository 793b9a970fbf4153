# ------------------------------------------------------------
# config.mk   stock flow settings for efuse_seq
# ------------------------------------------------------------

# design
export DESIGN_NAME     = efuse_seq
export DESIGN_NICKNAME = efuse_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/efuse_seq.sv
export SDC_FILE        = $(PROJECT_DIR)/flow/constraint.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS   = --threads 1

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PROJECT_DIR)/flow/tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_CLUSTER_DIAMETER   = 50
export CTS_BUF_DISTANCE       = 50
# The tree's default buf_8 leaves drew a quarter of the logic's power.
export CTS_BUF_LIST           = sg13g2_buf_2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export EFUSE_SDC              = $(PROJECT_DIR)/flow/constraint.sdc

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# final report
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl

# routing
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Decap cells placed before detailed routing leave it clean; fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread
export NUM_CORES = 1
