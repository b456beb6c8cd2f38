export DESIGN_NAME = flow_line
export DESIGN_NICKNAME = flow_line
export PLATFORM = ihp-sg13g2

CASE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GESLICE_DIR ?= $(abspath $(CASE_DIR)/../../..)

export VERILOG_FILES = $(CASE_DIR)/flow_line.v
export SDC_FILE = $(CASE_DIR)/constraint.sdc

include $(GESLICE_DIR)/flow/geslice.mk

# floorplan
# The core is far under the platform grid's 75.6 um, so the block's grid is used.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PDN_TCL = $(GESLICE_DIR)/block/pdn.tcl
