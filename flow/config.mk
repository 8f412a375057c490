# =============================================================================
# config.mk  OpenROAD flow settings for mdc_logic
# =============================================================================

export DESIGN_NAME      = mdc_logic
export DESIGN_NICKNAME  = mdc_logic
export PLATFORM         = sky130hd

export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/mdc_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_ROOT)/flow/mdc_logic.sdc

# Floorplan
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Timing corners
LIBERTY_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair after the clock tree
# The stock repair after CTS runs before the SDC sees a built tree, so it is skipped and
# post_cts.tcl repeats it once the clocks are propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
