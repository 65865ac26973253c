.PHONY: macro-1k

# the 1-kbit testbenches run the 256-bit decks on the 1-kbit netlists, so each bench
# in benches/ includes its deck as rewritten here
BENCHES_1K := psrr stability read standby

macro-1k: $(BENCHES_1K:%=build/benches/%_1k.spice) build/spice/read_stimulus_1k.spice

build/benches/%_1k.spice: benches/%.sp tatrom/deck_1k.py
	@mkdir -p build/benches
	$(PYTHON) -m tatrom.deck_1k $< $@

build/spice/read_stimulus_1k.spice: data/read_order_1k.txt tatrom/stimulus.py tatrom/timing.py rtl/sequencer.sv
	@mkdir -p build/spice
	$(PYTHON) -m tatrom.stimulus --size 1k $@

# make read SIZE=1k and make pattern SIZE=1k read the 1-kbit macro
SIZE ?= 256
ifeq ($(SIZE),1k)
read pattern: array-1k sequencer-1k macro-1k
endif
