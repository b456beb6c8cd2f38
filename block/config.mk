export DESIGN_NAME = adpll_core
export DESIGN_NICKNAME = adpll_core
export PLATFORM = ihp-sg13g2

GESLICE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(GESLICE_DIR)/block/adpll_core.v
export SDC_FILE = $(GESLICE_DIR)/block/constraint.sdc

# library views
GESLICE_CELLS = gs_invhs_1 gs_invls_1 gs_nand2rst_1 gs_dcotrim_1
export ADDITIONAL_LEFS = $(foreach cell,$(GESLICE_CELLS),$(GESLICE_DIR)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(GESLICE_CELLS),$(GESLICE_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(GESLICE_DIR)/build/lib/typ_1p20V_27C/geslice_typ_1p20V_27C.lib
# the platform builds LIB_FILES from its typical list, not from ADDITIONAL_LIBS
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# The ring, the line and the ring's two tap buffers are set dont_touch before the
# floorplan's first repair, so no resizer step swaps or buffers them.
export PRE_FLOORPLAN_TCL = $(GESLICE_DIR)/block/dont_touch.tcl
# the library cells are placed only by name
export DONT_USE_CELLS += $(GESLICE_CELLS)

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.70
export PDN_TCL = $(GESLICE_DIR)/block/pdn.tcl

# fill without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
