CELLS := gs_invhs_1 gs_invls_1 gs_nand2rst_1 gs_dcotrim_1
TEMPLATE_CELLS := tests/cases/gs_tmplinv_1.toml tests/cases/gs_tmpnand3hs_1.toml tests/cases/gs_tmpnor2_1.toml \
  tests/cases/gs_tmpaoi21ls_1.toml tests/cases/gs_tmpnand3_1.toml tests/cases/gs_tmpnor3_1.toml
# test cells whose placement model is unsat, listed in signoff/pending; make bench still times them
TEMPLATE_MISSES := tests/cases/gs_tmpaoi22_1.toml tests/cases/gs_tmpnand4_1.toml
VIEWS := lef spice verilog
CORNERS := typ_1p20V_27C slow_1p08V_125C fast_1p32V_m40C

GESLICE := $(or $(CARGO_TARGET_DIR),target)/release/geslice
PYTHON ?= python3
export GESLICE_PYTHON := $(PYTHON)

.PHONY: all library extract char lib compare libcheck template views datasheets check test signoff devices bench clean print-cells print-template-cells print-corners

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

signoff: all
	signoff run signoff/template.toml --only drc,lvs,lef,pex,abutment
	signoff run signoff/geslice.toml

check: all test libcheck signoff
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
