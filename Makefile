include flow/cells.mk
CELLS := $(GESLICE_CELLS)
TEMPLATE_CELLS := tests/cases/gs_tmplinv_1.toml tests/cases/gs_tmpnand3hs_1.toml tests/cases/gs_tmpnor2_1.toml \
  tests/cases/gs_tmpaoi21ls_1.toml tests/cases/gs_tmpnand3_1.toml tests/cases/gs_tmpnor3_1.toml \
  tests/cases/gs_tmpnor3ls_1.toml tests/cases/gs_tmpoai21hs_1.toml tests/cases/gs_tmpand2_1.toml \
  tests/cases/gs_tmpbuf_1.toml
# test cells that do not place, listed in signoff/pending; make bench still times them
TEMPLATE_MISSES := tests/cases/gs_tmpaoi22_1.toml tests/cases/gs_tmpnand4_1.toml tests/cases/gs_tmplatr_1.toml
VIEWS := lef spice verilog
CORNERS := typ_1p20V_27C slow_1p08V_125C fast_1p32V_m40C

GESLICE := $(or $(CARGO_TARGET_DIR),target)/release/geslice
PYTHON ?= python3
export GESLICE_PYTHON := $(PYTHON)

FLOW_HOME ?= /opt/orfs/flow
BLOCK_DIR := $(CURDIR)/build/block
BLOCK_CORES ?= 4
# The flow runs from build/block, so that nothing it writes lands in FLOW_HOME.
BLOCK_FLOW = $(MAKE) -C $(BLOCK_DIR) --file=$(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
  FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(BLOCK_DIR) RESULTS_DIR=$(BLOCK_DIR)/results LOG_DIR=$(BLOCK_DIR)/logs \
  OBJECTS_DIR=$(BLOCK_DIR)/objects REPORTS_DIR=$(BLOCK_DIR)/reports NUM_CORES=$(BLOCK_CORES)

.PHONY: all library extract char lib lib-cells block block-report compare libcheck template views datasheets check test signoff devices bench clean print-cells print-template-cells print-corners

all: library lib template

$(GESLICE): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

library: $(GESLICE)
	$(GESLICE) build $(CELLS)

extract: library
	signoff extract signoff/geslice.toml

char: extract
	$(GESLICE) char $(CELLS)

# Liberty at every corner, then the Verilog models that read the typical one
lib: char
	$(GESLICE) lib $(CELLS)
	for cell in $(CELLS); do $(GESLICE) views $$cell || exit 1; done

# The Liberty of the cells in LIB_CELLS rebuilt from their sources and merged with the last
# characterisation of the other cells. A fault's build names the cells its patch touches, so
# that the faults check does not repeat the whole library.
LIB_CELLS ?= $(CELLS)
lib-cells: $(GESLICE)
	$(GESLICE) build $(LIB_CELLS)
	signoff extract signoff/geslice.toml $(LIB_CELLS)
	$(GESLICE) char $(LIB_CELLS)
	$(GESLICE) lib $(CELLS)

# the routed block, build/block/results/6_final.odb and 6_final.gds
block: lib
	$(PYTHON) block/check_views.py --verilog block/adpll_core.v --lef-dir build/lef --gds-dir build/gds \
	  --lib build/lib/typ_1p20V_27C/geslice_typ_1p20V_27C.lib $(CELLS)
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_DIR)
	$(BLOCK_FLOW) finish

# block/timing.tcl on the routed block: $(1) names the report, $(2) lists the Liberty set, kit first, and
# $(3) the TRIM states whose ring arcs are reported
BLOCK_STA = cd $(BLOCK_DIR) && RESULTS_DIR=$(BLOCK_DIR)/results TIMING_REPORT=$(BLOCK_DIR)/reports/$(1).rpt \
  TIMING_LIBS="$(2)" TIMING_TRIM_STATES="$(3)" openroad -no_init -exit $(CURDIR)/block/timing.tcl > $(BLOCK_DIR)/logs/$(1).log
# block/corner_timing.tcl on the routed block: $(1) names the corner, $(2) the check (setup or hold) and
# $(3) the Liberty set, kit first
CORNER_STA = cd $(BLOCK_DIR) && RESULTS_DIR=$(BLOCK_DIR)/results TIMING_REPORT=$(BLOCK_DIR)/reports/6_$(2)_$(1).rpt \
  TIMING_LIBS="$(3)" TIMING_CORNER=$(1) TIMING_CHECK=$(2) openroad -no_init -exit $(CURDIR)/block/corner_timing.tcl \
  > $(BLOCK_DIR)/logs/6_$(2)_$(1).log
KIT_LIB_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
KIT_TYP_LIB := $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
GESLICE_TYP_LIB := $(CURDIR)/build/lib/typ_1p20V_27C/geslice_typ_1p20V_27C.lib
SLOW_LIBS := $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib $(CURDIR)/build/lib/slow_1p08V_125C/geslice_slow_1p08V_125C.lib
FAST_LIBS := $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib $(CURDIR)/build/lib/fast_1p32V_m40C/geslice_fast_1p32V_m40C.lib
TRIM_LIBS := $(BLOCK_DIR)/trim_libs
RING_JOBS ?= 2

# runs/block-timing.txt and runs/block.csv from the last make block. The Liberty copies of
# block/trim_liberty.py check the typical ring arcs of each TRIM state, setup is timed at slow
# and hold at fast on the typical SPEF, and block/ring.py runs the ring in ngspice at every corner.
block-report:
	$(PYTHON) block/trim_liberty.py $(GESLICE_TYP_LIB) $(TRIM_LIBS)
	$(call BLOCK_STA,6_cells_typ_1p20V_27C,$(KIT_TYP_LIB) $(GESLICE_TYP_LIB),low high first)
	$(call BLOCK_STA,6_cells_typ_1p20V_27C_trim_low,$(KIT_TYP_LIB) $(TRIM_LIBS)/geslice_typ_1p20V_27C_trim_low.lib,low)
	$(call BLOCK_STA,6_cells_typ_1p20V_27C_trim_high,$(KIT_TYP_LIB) $(TRIM_LIBS)/geslice_typ_1p20V_27C_trim_high.lib,high)
	$(call CORNER_STA,slow_1p08V_125C,setup,$(SLOW_LIBS))
	$(call CORNER_STA,fast_1p32V_m40C,hold,$(FAST_LIBS))
	$(PYTHON) block/ring.py --block-dir build/block --extracted build/extracted --jobs $(RING_JOBS)
	$(PYTHON) block/figures.py --block-dir build/block --timing runs/block-timing.txt --figures runs/block.csv

# runs/compare.csv and runs/compare-sweep.csv; CI never runs this
compare: extract
	$(GESLICE) compare $(CELLS)

libcheck: $(GESLICE)
	for corner in $(CORNERS); do $(GESLICE) libcheck skew build/lib/$$corner/geslice_$$corner.lib || exit 1; done

# the test cells are placed four at a time
template: $(GESLICE)
	printf '%s\n' $(TEMPLATE_CELLS) | xargs -P 4 -n 1 $(GESLICE) --build build/template build

# copy the built views into the committed folders; CI never runs this
views: lib
	for view in $(VIEWS) lib; do mkdir -p $$view; done
	for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef lef/ && \
	  cp build/spice/$$cell.spice spice/ && \
	  cp build/verilog/$$cell.v verilog/ || exit 1; \
	done
	for corner in $(CORNERS); do cp build/lib/$$corner/geslice_$$corner.lib lib/ || exit 1; done

# reads build/lib and runs/compare*.csv as they stand, so make lib and make compare come first
datasheets: $(GESLICE)
	for cell in $(CELLS); do $(GESLICE) datasheet $$cell || exit 1; done

test: $(GESLICE)
	cargo test --release --locked
	$(PYTHON) -m pytest -q bridge/tests tests

signoff: all block
	signoff run signoff/template.toml --only drc,lvs,lef,pex,abutment
	signoff run signoff/geslice.toml

check: all block test libcheck signoff
	@echo "signoff/pending:"
	@cat signoff/pending

devices: $(GESLICE)
	$(GESLICE) devices

bench:
	bash .ci/stages.sh runs/ci-times.csv

print-cells:
	@echo $(CELLS)

print-template-cells:
	@echo $(TEMPLATE_CELLS) $(TEMPLATE_MISSES)

print-corners:
	@echo $(CORNERS)

clean:
	rm -rf build
