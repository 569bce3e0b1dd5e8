# wt_cal through the stock ORFS flow on ihp-sg13g2 (flow/sar_flow.sh)

export DESIGN_NAME = wt_cal
export DESIGN_NICKNAME = wt_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(WT_ROOT)/rtl/wt_cal.sv
export SDC_FILE = $(WT_ROOT)/flow/wt_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Tracks on the cells' grid and a lighter layer adjustment route this block in a third of the time.
export MAKE_TRACKS = $(WT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(WT_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill, which stays clean when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
