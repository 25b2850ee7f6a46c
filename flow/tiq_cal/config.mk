# ----------------------------------------------------------------------------
# config.mk  ORFS set-up of the calibration logic on sky130hd
# ----------------------------------------------------------------------------
TIQ_CAL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TIQ_CAL_ROOT := $(abspath $(TIQ_CAL_FLOW)/../..)
TIQ_CAL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = tiq_cal
export DESIGN_NICKNAME    = tiq_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(TIQ_CAL_ROOT)/rtl/tiq_cal.sv
export SDC_FILE           = $(TIQ_CAL_FLOW)/constraint.sdc

# The RTL is read by the flow's slang front end, the reader that
# tools/synth_tiq_cal.tcl uses too.
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(TIQ_CAL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(TIQ_CAL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# Timing repair
# CTS leaves repair to POST_CTS_TCL, which reads the SDC again once the tree
# is built so that the port delays count from the tree's mean arrival.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TIQ_CAL_FLOW)/post_cts.tcl
export TIQ_CAL_SDC            = $(SDC_FILE)

# Reports
export POST_FINAL_REPORT_TCL  = $(TIQ_CAL_FLOW)/corners.tcl
