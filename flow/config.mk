# ELVNR_ROOT is the project root and ELVNR_RTL the folder of the logic's sources, both set by benches/flow.py
export DESIGN_NAME = elvnr_band_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(ELVNR_RTL)/elvnr_*.sv))
export SDC_FILE = $(ELVNR_ROOT)/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 8000

# both corners, so that repair sees the slow setup and the fast hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the platform's tracks miss the cell grid (sites 0.48 um wide, rows 3.78 um high)
export MAKE_TRACKS = $(ELVNR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ELVNR_ROOT)/flow/fastroute.tcl

# the Liberty fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells left out of the fill, which stays clean only with plain fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# short and repeatable
export NUM_CORES = 2
export OR_SEED = 7
