export DESIGN_NAME = adpll_core
export DESIGN_NICKNAME = adpll_core
export PLATFORM = ihp-sg13g2

GESLICE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(GESLICE_DIR)/block/adpll_core.v
export SDC_FILE = $(GESLICE_DIR)/block/constraint.sdc

# library views
# Signoff's routed item compares the block with the cells as now built, so the
# block reads the views of build/ and not the committed ones.
GESLICE_LEF_DIR = $(GESLICE_DIR)/build/lef
GESLICE_TYP_LIB = $(GESLICE_DIR)/build/lib/typ_1p20V_27C/geslice_typ_1p20V_27C.lib
GESLICE_SLOW_LIB = $(GESLICE_DIR)/build/lib/slow_1p08V_125C/geslice_slow_1p08V_125C.lib
GESLICE_FAST_LIB = $(GESLICE_DIR)/build/lib/fast_1p32V_m40C/geslice_fast_1p32V_m40C.lib
include $(GESLICE_DIR)/flow/geslice.mk

# The library's instances are protected by the fragment's hook, which this
# script calls before it sets the ring's tap buffers and nets dont_touch.
export PRE_FLOORPLAN_TCL = $(GESLICE_DIR)/block/dont_touch.tcl

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.70
export PDN_TCL = $(GESLICE_DIR)/block/pdn.tcl

# fill without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
