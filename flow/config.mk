# ==========================================================================
# config.mk    ORFS configuration of rx_sequencer on sky130hd
# ==========================================================================

export DESIGN_NAME           = rx_sequencer
export DESIGN_NICKNAME       = rx_sequencer
export PLATFORM              = sky130hd

export VERILOG_FILES         = $(PROJECT_ROOT)/rtl/rx_sequencer.sv
export SDC_FILE              = $(PROJECT_ROOT)/flow/constraint.sdc

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

# The kit has no Liberty at 1.62 V or 1.98 V, so the nearest ones are used
KIT_LIB                      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN     = 0.1

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

# Core edges on the 0.46 um site and 2.72 um row grid
export DIE_AREA              = 0 0 60 60
export CORE_AREA             = 5.52 5.44 54.74 54.4
export PLACE_DENSITY         = 0.5

export NUM_CORES             = 2

# --------------------------------------------------------------------------
# Reports
# --------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_report.tcl
