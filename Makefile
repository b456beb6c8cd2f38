CELLS := gs_invhs_1 gs_invls_1 gs_nand2rst_1
TEMPLATE_CELLS := tests/cases/gs_tmplinv_1.toml
VIEWS := lef spice verilog

GESLICE := target/release/geslice
PYTHON ?= python3
export GESLICE_PYTHON := $(PYTHON)

.PHONY: all library template views check test signoff devices bench clean print-cells

all: library template

$(GESLICE): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

library: $(GESLICE)
	$(GESLICE) build $(CELLS)

template: $(GESLICE)
	$(GESLICE) --build build/template build $(TEMPLATE_CELLS)

# copy the built views into the committed folders; CI never runs this
views: library
	for view in $(VIEWS); do mkdir -p $$view; done
	for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef lef/ && \
	  cp build/spice/$$cell.spice spice/ && \
	  cp build/verilog/$$cell.v verilog/ || exit 1; \
	done

test: $(GESLICE)
	cargo test --release --locked
	$(PYTHON) -m pytest -q bridge/tests tests

signoff: all
	signoff run signoff/template.toml --only drc,lvs,lef,pex,abutment
	signoff run signoff/geslice.toml

check: all test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

devices: $(GESLICE)
	$(GESLICE) devices

bench:
	bash .ci/stages.sh runs/ci-times.csv

print-cells:
	@echo $(CELLS)

clean:
	rm -rf build
