export FLOW_DIR_TRIM := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = scord_trim
export DESIGN_NICKNAME = scord_trim
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(FLOW_DIR_TRIM)/../rtl/scord_trim.sv)
export SDC_FILE = $(FLOW_DIR_TRIM)/constraint.sdc

# cts.tcl no longer sees SDC_FILE, so post_cts.tcl reads it under this name
export TRIM_SDC_FILE = $(FLOW_DIR_TRIM)/constraint.sdc

# timing at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan on the 0.48 by 0.42 track grid, with room for the power ring
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR_TRIM)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR_TRIM)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR_TRIM)/post_cts.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 7
