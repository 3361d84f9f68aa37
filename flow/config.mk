#------------------------------------------------------------------------------
# config.mk   ORFS design settings of the calibration logic
#------------------------------------------------------------------------------

ALKIF_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ALKIF_ROOT := $(abspath $(ALKIF_FLOW)/..)

PDK_ROOT   ?= /opt/pdk
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------

export DESIGN_NAME        = alkif_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ALKIF_ROOT)/rtl/alkif_cal.sv
export SDC_FILE           = $(ALKIF_FLOW)/alkif_cal.sdc
export SYNTH_HDL_FRONTEND = slang

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

#------------------------------------------------------------------------------
# Corners and repair
#------------------------------------------------------------------------------

# The same Liberty files as the slow and fast timing corners of sky130hd.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Routed parasitics come out slightly above the placement estimate, so both
# repairs keep some margin.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
