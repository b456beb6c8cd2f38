GESLICE_DIR ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export GESLICE_DIR
include $(GESLICE_DIR)/flow/cells.mk
export GESLICE_CELLS

# views
GESLICE_LEF_DIR ?= $(GESLICE_DIR)/lef
GESLICE_GDS_DIR ?= $(GESLICE_DIR)/build/gds
GESLICE_TYP_LIB ?= $(GESLICE_DIR)/lib/geslice_typ_1p20V_27C.lib
GESLICE_SLOW_LIB ?= $(GESLICE_DIR)/lib/geslice_slow_1p08V_125C.lib
GESLICE_FAST_LIB ?= $(GESLICE_DIR)/lib/geslice_fast_1p32V_m40C.lib

GESLICE_LEFS := $(foreach cell,$(GESLICE_CELLS),$(GESLICE_LEF_DIR)/$(cell).lef)
GESLICE_GDS := $(foreach cell,$(GESLICE_CELLS),$(GESLICE_GDS_DIR)/$(cell).gds)
GESLICE_LIBS := $(GESLICE_TYP_LIB) $(GESLICE_SLOW_LIB) $(GESLICE_FAST_LIB)

# A fresh clone has no GDS until make has run in the library's root, and a
# missing view stops make here before any step of the flow runs.
GESLICE_MISSING := $(strip $(foreach view,$(GESLICE_LEFS) $(GESLICE_GDS) $(GESLICE_LIBS),$(if $(wildcard $(view)),,$(view))))
ifneq ($(GESLICE_MISSING),)
  $(error missing library views: $(GESLICE_MISSING) (make in $(GESLICE_DIR) builds the GDS into build/gds))
endif

export ADDITIONAL_LEFS += $(GESLICE_LEFS)
export ADDITIONAL_GDS += $(GESLICE_GDS)
export ADDITIONAL_LIBS += $(GESLICE_TYP_LIB)
# The platform builds its Liberty lists from these and ignores ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS += $(GESLICE_TYP_LIB)
export ADDITIONAL_SLOW_LIBS += $(GESLICE_SLOW_LIB)
export ADDITIONAL_FAST_LIBS += $(GESLICE_FAST_LIB)

# protection
# Synthesis and the resizer would otherwise map glue onto the cells and swap or
# buffer the instances, so the cells are placed only by name and set dont_touch.
export DONT_USE_CELLS += $(GESLICE_CELLS)
export PRE_FLOORPLAN_TCL ?= $(GESLICE_DIR)/flow/pre_floorplan.tcl
