# ------------------------------------------------------------------------------
# config.mk : maziq_seq settings for the stock OpenROAD flow
# ------------------------------------------------------------------------------

export DESIGN_NAME        = maziq_seq
export DESIGN_NICKNAME    = maziq_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(MAZIQ_ROOT)/rtl/maziq_seq.sv
export SDC_FILE           = $(MAZIQ_ROOT)/flow/constraint.sdc
export MAZIQ_SDC          = $(MAZIQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ==============================================================================
# Floorplan and placement
# ==============================================================================
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100

# ==============================================================================
# Corners
# ==============================================================================
# The stock flow repairs only the corners that it is given, so both
# extremes are listed with the Liberty that sign-off uses for sky130hd.
SKY130HD_LIB              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ==============================================================================
# Timing repair after the clock tree
# ==============================================================================
# Port budgets count from the clock arrival at the registers, so the SDC is
# read again once the tree exists and the repair runs after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MAZIQ_ROOT)/flow/post_cts.tcl

# ==============================================================================
# Reports
# ==============================================================================
export POST_FINAL_REPORT_TCL  = $(MAZIQ_ROOT)/flow/corner_report.tcl
