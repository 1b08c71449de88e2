# hubiq_ctrl through the stock OpenROAD flow on ihp-sg13g2
HUBIQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HUBIQ_ROOT := $(abspath $(HUBIQ_FLOW)/..)
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = hubiq_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(HUBIQ_ROOT)/rtl/hubiq_ctrl.sv
export SDC_FILE           = $(HUBIQ_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners, from the kit's own Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# The ring on TopMetal1 and TopMetal2 needs a core of about 100 um or more.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.50

# The liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# The platform's tracks miss the cell grid, so routing runs on our own tracks.
export MAKE_TRACKS   = $(HUBIQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HUBIQ_FLOW)/fastroute.tcl

# Fill without decaps, which are not clean when placed after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
