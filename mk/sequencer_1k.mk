FLOW_1K_RESULTS := build/flow_1k/results/sky130hd/sequencer/base

.PHONY: sequencer-1k flow-1k flow-timing-1k logic-1k

sequencer-1k: build/spice/sequencer_1k.spice

flow-1k: $(FLOW_1K_RESULTS)/6_final.odb

$(FLOW_1K_RESULTS)/6_final.odb $(FLOW_1K_RESULTS)/6_final.v $(FLOW_1K_RESULTS)/6_final.spef &: $(FLOW_INPUTS)
	nice -n 5 scripts/flow.sh 1k

# the flow keeps the module name, so the subcircuit is renamed here
build/spice/sequencer_1k.spice: $(FLOW_1K_RESULTS)/6_final.v $(FLOW_1K_RESULTS)/6_final.spef $(SEQUENCER_RTL) scripts/gates_to_spice.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/gates_to_spice.py --top sequencer --name sequencer_1k \
	  --ports-from $(SEQUENCER_RTL) --spef $(FLOW_1K_RESULTS)/6_final.spef $< $@

flow-timing-1k: $(FLOW_1K_RESULTS)/6_final.odb
	$(PYTHON) -m tatrom.flow_timing --size 1k

# the sequencer's bench at 64 rows on the rtl and on the routed netlist, compiled
# in the run folder under the sign-off command and in build/sequencer_1k by hand.
# A failing bench still prints its count, which is the figure, and only a bench
# that prints no count fails. The routed netlist comes from make sequencer-1k,
# never from this target, so that no bench starts the flow.
LOGIC_1K_DIR = $(or $(SIGNOFF_DIR),build/sequencer_1k)
LOGIC_1K_ROWS := -Psequencer_tb.ROW_BITS=6

logic-1k:
	@test -s $(FLOW_1K_RESULTS)/6_final.v || { echo "no routed 1-kbit sequencer, run make sequencer-1k"; exit 1; }
	@mkdir -p $(LOGIC_1K_DIR)
	@$(IVERILOG) -g2012 -Wall $(LOGIC_1K_ROWS) -o $(LOGIC_1K_DIR)/sequencer_rtl_tb.vvp $(SEQUENCER_RTL) $(SEQUENCER_TB)
	@$(SEQUENCER_GATES_BENCH) $(LOGIC_1K_ROWS) -o $(LOGIC_1K_DIR)/sequencer_gates_tb.vvp \
	  $(FLOW_1K_RESULTS)/6_final.v $(SEQUENCER_TB)
	@for netlist in rtl gates; do \
	  log=$(LOGIC_1K_DIR)/sequencer_$${netlist}_tb.log; \
	  $(VVP) -n $(LOGIC_1K_DIR)/sequencer_$${netlist}_tb.vvp +wake_clocks=$(WAKE_CLOCKS) > $$log; \
	  echo "sequencer bench on the $$netlist"; \
	  grep '^FAIL ' $$log | head -20; \
	  grep '^reads = ' $$log; \
	  grep '^failures = ' $$log || { cat $$log; echo "the bench on the $$netlist printed no failures"; exit 1; }; \
	done
