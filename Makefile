PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := wl_driver colmux4 conveyor refmirror latch bias
CELL_NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# The 1-kbit configuration runs on its own (make signoff-1k), not in make test: its
# reads, decoder and stability runs take about 130 CPU minutes, and beside the
# 256-bit sign-off they would take CI past the landing's limit (signoff/pending)
KBIT_CONFIG := signoff/tatrom_1k.toml
CONFIGS := $(filter-out $(KBIT_CONFIG),$(CONFIGS))

ADDR ?= 5
CORNER ?= tt
TEMP ?=

.PHONY: all build build-1k signoff-1k netlist array stimulus test pytest signoff read
.PHONY: pattern corners mismatch layout lvs pex model datasheet

all: build

build: netlist array stimulus sequencer layout build-1k

# the 1-kbit macro's own netlists, stimulus and testbench decks
build-1k: array-1k sequencer-1k macro-1k

netlist: $(CELL_NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@! grep -qi 'error\|not found\|no such' build/xschem/$*.log || { cat build/xschem/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

array: build/spice/rom_array.spice build/spice/rom_array_full.spice

build/spice/rom_array.spice: data/image.hex data/read_order.txt scripts/make_array.py tatrom/image.py
	@mkdir -p build/spice
	$(PYTHON) scripts/make_array.py data/image.hex $@

build/spice/rom_array_full.spice: tests/cases/image_all_ones.hex scripts/make_array.py tatrom/image.py
	@mkdir -p build/spice
	$(PYTHON) scripts/make_array.py --load-only $< $@

stimulus: build/spice/read_stimulus.spice build/spice/edge_stimulus.spice

build/spice/read_stimulus.spice: data/read_order.txt tatrom/stimulus.py tatrom/timing.py rtl/sequencer.sv
	@mkdir -p build/spice
	$(PYTHON) -m tatrom.stimulus $@

build/spice/edge_stimulus.spice: data/edge_order.txt tatrom/stimulus.py tatrom/timing.py tatrom/image.py rtl/sequencer.sv
	@mkdir -p build/spice
	$(PYTHON) -m tatrom.stimulus --order $< $@

include mk/sequencer.mk
include mk/layout.mk
include mk/logic.mk
include mk/flow.mk
include mk/targets.mk
include mk/array_1k.mk
include mk/sequencer_1k.mk
include mk/macro_1k.mk

test: build
	@echo "=== pytest at $$(date +%T)"
	$(PYTHON) -m pytest -q tests
	@echo "=== signoff at $$(date +%T)"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "=== signoff run $$config at $$(date +%T)"; signoff run -j $$(nproc) $$config || exit 1; done
	@echo "=== signoff done at $$(date +%T)"

signoff-1k: build
	signoff run -j $$(nproc) $(KBIT_CONFIG)

read: build pex
	$(PYTHON) scripts/read_word.py --size $(SIZE) --address $(ADDR) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

# sweeps too long for the sign-off run; each writes its record under doc/
corners: build
	$(PYTHON) scripts/corners.py

mismatch: build
	$(PYTHON) scripts/mismatch.py

model: build
	$(PYTHON) scripts/model_record.py

