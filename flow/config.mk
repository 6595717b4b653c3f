# NOWDQ_ROOT is the repository, set by flow/run.sh
export DESIGN_NAME = nowdq_ctrl
export DESIGN_NICKNAME = nowdq_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 4000
export VERILOG_FILES = $(NOWDQ_ROOT)/rtl/nowdq_pkg.sv $(filter-out %/nowdq_pkg.sv,$(sort $(wildcard $(NOWDQ_ROOT)/rtl/*.sv)))
export SDC_FILE = $(NOWDQ_ROOT)/flow/nowdq_ctrl.sdc
# ORFS unsets SDC_FILE before the post-tree step
export NOWDQ_SDC = $(SDC_FILE)

# FLOORPLAN AND PLACEMENT
# A site of padding beside every cell cut the router's pin access from 139 to 27 CPU s.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# CLOCK TREE
# Liberty's fanout limit of 8 holds for clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NOWDQ_ROOT)/flow/post_cts.tcl

# ROUTING
# The platform's tracks miss the cells' grid, which cost 797 CPU s of pin access against 139.
export MAKE_TRACKS = $(NOWDQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NOWDQ_ROOT)/flow/fastroute.tcl

# FILL
# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
