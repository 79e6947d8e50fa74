#------------------------------------------------------------------------------
# config.mk
# Stock OpenROAD flow settings of nanobias_ctrl
#------------------------------------------------------------------------------

FLOW_DESIGN  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN)/../..)
CELL_LIBS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------

export DESIGN_NAME         = nanobias_ctrl
export PLATFORM            = sky130hd
export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/nanobias_ctrl.sv
export SDC_FILE            = $(FLOW_DESIGN)/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------

# The slow view is the cold one, because at 1.40 V these cells are slower at
# -40 C than at 100 C. The fast view is also the cold one, whose flops have the
# shorter clock-to-output delay.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

#------------------------------------------------------------------------------
# Floorplan and routing
#------------------------------------------------------------------------------

export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.30

export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

#------------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN)/corner_slack.tcl

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

export NUM_CORES = 1
