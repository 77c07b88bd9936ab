# =============================================================================
# config.mk   ORFS configuration of mash_dsp on sky130hd
# =============================================================================

export DESIGN_NAME        = mash_dsp
export DESIGN_NICKNAME    = mash_dsp
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(MASH_ROOT)/rtl/mash_dsp.sv
export SDC_FILE           = $(MASH_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

# -----------------------------------------------------------------------------
# Timing corners
# -----------------------------------------------------------------------------
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
export OR_SEED            = 1
