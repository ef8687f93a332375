export DESIGN_NAME = trim_search
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export WORK_HOME = $(PROJECT_DIR)/build/flow

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_search_pkg.sv \
                       $(PROJECT_DIR)/rtl/trim_search.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# yosys' own Verilog reader stops at the package import in the module header
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The core starts on the 0.48 um site and the 3.78 um row grid, so that the tracks of tracks.tcl
# meet the cells' pins. Its margin holds the platform's core ring, and its width the first
# TopMetal1 strap of the platform's grid (PDN-0185 below about 54 um).
export DIE_AREA  = 0 0 108.48 109.62
export CORE_AREA = 17.76 18.9 90.72 90.72
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too, at the leaves (cluster size) and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# The port delays count from the built tree, so repair waits until post_cts.tcl has read the SDC
# again. SDC_FILE is unset in that step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TRIM_SEARCH_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# routing
# The platform's tracks miss the cell grid. With those of tracks.tcl and a layer adjustment of 0.3,
# global and detailed routing took 23 s in place of 57 s, and both ended with no violation.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
