export DESIGN_NAME = sar_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/sar_ctrl.sdc

# the stock Verilog reader does not take the SystemVerilog source
export SYNTH_HDL_FRONTEND = slang

# timed and repaired at both library corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# the platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the SDC is read again once the tree is built, so that the repair sees propagated clocks;
# SDC_FILE is no longer set in that step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export SAR_CTRL_SDC           = $(PROJECT_ROOT)/flow/sar_ctrl.sdc

export HOLD_SLACK_MARGIN = 0.1

# decap cells stay out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
