FLOW_RESULTS ?= build/flow/results/sky130hd/sequencer/base
FLOW_INPUTS := rtl/sequencer.sv scripts/flow.sh $(wildcard flow/*)

.PHONY: flow flow-timing

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_INPUTS)
	nice -n 5 scripts/flow.sh

flow-timing: $(FLOW_RESULTS)/6_final.odb
	$(PYTHON) -m tatrom.flow_timing
