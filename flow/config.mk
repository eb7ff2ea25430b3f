export DESIGN_NAME = txpll_ctrl
export DESIGN_NICKNAME = txpll_ctrl
export PLATFORM = ihp-sg13g2

project := $(abspath $(dir $(DESIGN_CONFIG))..)

# slang takes the package ahead of the modules that import it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(project)/rtl/txpll_pkg.sv $(filter-out %/txpll_pkg.sv,$(sort $(wildcard $(project)/rtl/*.sv)))
export SDC_FILE = $(project)/flow/txpll_ctrl.sdc

# abc maps for fb, the fastest clock, where the platform would take the SDC's first period
export ABC_CLOCK_PERIOD_IN_PS = 4000

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# clock tree: the Liberty fanout limit of 8 binds the leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(project)/flow/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# fillers without decaps
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
