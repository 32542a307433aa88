# relay-carry build

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# Run the working tree's package, so that a planted fault in a copy of the tree takes effect
RELAY := env PYTHONPATH=$(CURDIR) $(BIN)/python -m relay.cli
CELLS = $(shell PYTHONPATH=$(CURDIR) $(PYTHON) -c 'from relay.cells import BUILT; print(*BUILT)')
# Chains of each mix at each length, named relay_chainN_mix for --mix dom,tg and relay_chainN_dom for --mix dom
CHAIN_BITS = 8 16 32
CHAINS = $(foreach bits,$(CHAIN_BITS),relay_chain$(bits)_mix relay_chain$(bits)_dom)
ARRAYS = relay_arb_pair $(CHAINS)
CONFIG := signoff/relay.toml
TIMED := tools/timed

.PHONY: all setup cells views extract characterise liberty driven-path arbiter spec-table carry-growth models block block-kit pin-access density test unit signoff pending clean

# Main job: every built cell's layout and views
all: cells

# Install the project and its pinned layout packages into a local venv
setup: $(VENV)/installed

$(VENV)/installed:
	$(TIMED) setup sh -c '$(PYTHON) -m venv $(VENV) && $(BIN)/pip install --quiet --no-cache-dir -e ".[test]"'
	touch $@

# Draw every built cell, the arbiter pair and the chains into build/, and gather the views that
# [[rebuilt]] compares
cells: setup
	$(TIMED) cells $(RELAY) slice $(CELLS)
	$(TIMED) tile $(RELAY) tile --arbiter
	$(TIMED) chains sh -c 'for bits in $(CHAIN_BITS); do for mix in dom,tg dom; do \
	  $(RELAY) tile --bits $$bits --mix $$mix || exit 1; done; done'
	mkdir -p build/cdl build/lef build/verilog build/doc
	for cell in $(CELLS); do \
	  cp build/$$cell/$$cell.cdl build/cdl/ && \
	  cp build/$$cell/$$cell.lef build/lef/ && \
	  cp build/$$cell/$$cell.v build/verilog/ && \
	  cp build/$$cell/$$cell.rst build/doc/ || exit 1; \
	done
	for cell in $(ARRAYS); do \
	  cp build/$$cell/$$cell.cdl build/cdl/ && \
	  cp build/$$cell/$$cell.lef build/lef/ && \
	  cp build/$$cell/$$cell.rst build/doc/ || exit 1; \
	done

# Copy the rebuilt views over the committed ones, after a change to a generator
views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/doc/*.rst doc/cells/
	{ echo "# Written by make views: SHA-256 of each array cell's GDS as relay tile draws it"; \
	  cd build && sha256sum $(foreach cell,$(ARRAYS),$(cell)/$(cell).gds); } > tests/cases/array_layouts.sha256

# Extract every built cell and array cell with signoff, for characterisation and the benches
extract: cells
	$(TIMED) extract signoff extract $(CONFIG) $(CELLS) $(ARRAYS)

# Characterise every built cell at tt and ss on its extracted netlist, into build/lib/
characterise: extract
	$(TIMED) characterise $(RELAY) characterise

# Measure the driven-path error of every pass-gate input against the committed Liberty,
# into the table that the datasheets read
DRIVEN_PATH = $(TIMED) driven-path env PYTHONPATH=$(CURDIR) $(BIN)/python -m relay.characterise.driven \
  --out doc/driven_path.csv

# Copy the rebuilt Liberty over the committed one, after characterisation, and measure the
# driven-path rows against it, so that a new pass-gate cell has its rows before make views
liberty: characterise
	cp build/lib/*.lib lib/
	$(DRIVEN_PATH)

driven-path: extract
	$(DRIVEN_PATH)

# Run the arbiter resolution bench on the extracted pair at tt and ss, into the table that
# relay_arb's datasheet reads
arbiter: extract
	$(TIMED) arbiter env PYTHONPATH=$(CURDIR) $(BIN)/python -m relay.benches.arbiter --out doc/arbiter_resolution.csv

# Copy sign-off's table of specification rows, after a sign-off run, into the table that the
# array cells' datasheets quote; make views then writes them again
spec-table:
	test -f build/signoff/relay/spec/values.csv
	{ echo "# Copied by make spec-table from build/signoff/relay/spec/values.csv; run: signoff run signoff/relay.toml on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with local changes')"; \
	  cat build/signoff/relay/spec/values.csv; } > doc/signoff_spec.csv

# Run the carry bench on the extracted 8, 16 and 32-bit chains at tt and ss, into the growth table.
# It runs outside CI, since the 32-bit runs at ss take minutes each
carry-growth: extract
	$(TIMED) carry-growth $(RELAY) report carry

# Place and route the block that uses every row cell on the platform's tracks, into build/block/
block: cells
	$(TIMED) block flow/block/run.sh

# Route the same block on the kit tech LEF's tracks, into build/block_kit/, to detailed route
block-kit: cells
	$(TIMED) block-kit flow/block/run.sh kit

# Place every row cell at every site and flip on both track sets and find each pin's access
pin-access: setup
	$(TIMED) pin-access-platform $(BIN)/python flow/block/pin_access.py --tracks platform
	$(TIMED) pin-access-kit $(BIN)/python flow/block/pin_access.py --tracks kit

# Check that the kit's density deck takes the die, not the cells' outlines, for the chip
density: block
	$(TIMED) density flow/block/density.sh

# Unit tests and pin access, then the whole sign-off, the block's density run and the kit-track route.
# The stages run side by side, up to TEST_JOBS at once, and tools/timed marks each line with its stage
TEST_JOBS ?= 4
test:
	$(MAKE) --jobs=$(TEST_JOBS) unit pin-access signoff density block-kit

unit: setup
	$(TIMED) unit $(BIN)/python -m pytest --ignore=tests/models

# Tests that read the extracted netlists and the committed Liberty
models: characterise
	$(TIMED) models $(BIN)/python -m pytest tests/models

signoff: models block
	$(TIMED) signoff signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
	@echo "relay: build/ removed; .venv stays. If it was made by another Python than 3.11 or its packages are stale, run rm -rf .venv and make setup"
