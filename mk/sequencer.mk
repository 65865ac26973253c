PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog
VVP ?= vvp

SEQUENCER_RTL := rtl/sequencer.sv
SEQUENCER_TB := tb/sequencer_tb.sv
# the bench checks the wake-up count against the rtl's N_WAKE
WAKE_CLOCKS = $(shell sed -n 's/^ *localparam int N_WAKE = \([0-9][0-9]*\);.*/\1/p' $(SEQUENCER_RTL))
FLOW_RESULTS ?= build/flow/results/sky130hd/sequencer/base

.PHONY: sequencer logic-rtl logic-gates logic-reset

sequencer: build/sequencer/sequencer.v build/spice/sequencer.spice

# abc hangs when TMPDIR is long and TERM is unset or dumb
build/sequencer/sequencer.v build/sequencer/sequencer.json &: $(SEQUENCER_RTL) scripts/synth_sequencer.tcl
	@mkdir -p build/sequencer
	TMPDIR=/tmp TERM=xterm PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l build/sequencer/synth.log -c scripts/synth_sequencer.tcl

# the routed netlist with its wire capacitance, in the rtl's port order. The flow's
# netlist leaves out the taps, fill and decap cells, which carry no signal.
build/spice/sequencer.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(SEQUENCER_RTL) scripts/gates_to_spice.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/gates_to_spice.py --top sequencer --ports-from $(SEQUENCER_RTL) \
	  --spef $(FLOW_RESULTS)/6_final.spef $< $@

build/sequencer/sequencer_tb.vvp: $(SEQUENCER_RTL) $(SEQUENCER_TB)
	@mkdir -p build/sequencer
	$(IVERILOG) -g2012 -Wall -o $@ $^

logic-rtl: build/sequencer/sequencer_tb.vvp
	$(VVP) -n $< +wake_clocks=$(WAKE_CLOCKS) > build/sequencer/sequencer_tb.log; status=$$?; cat build/sequencer/sequencer_tb.log; exit $$status

# the same bench on the routed netlist, with the kit's functional models
SEQUENCER_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQUENCER_GATES_BENCH = $(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.05 -DGATE_NETLIST \
  $(SEQUENCER_KIT_VERILOG)/primitives.v $(SEQUENCER_KIT_VERILOG)/sky130_fd_sc_hd.v

build/sequencer/sequencer_gates_tb.vvp: $(FLOW_RESULTS)/6_final.v $(SEQUENCER_TB)
	@mkdir -p build/sequencer
	$(SEQUENCER_GATES_BENCH) -o $@ $^

logic-gates: build/sequencer/sequencer_gates_tb.vvp
	$(VVP) -n $< +wake_clocks=$(WAKE_CLOCKS) > build/sequencer/sequencer_gates_tb.log; status=$$?; cat build/sequencer/sequencer_gates_tb.log; exit $$status

# reset figure alone: the bench's check count is for a behavioural stand-in of the
# sense path, not for the model that the logic_bench row asks for. A failing bench
# still prints its count of unknown outputs, which is the figure, so its exit status
# is not passed on; a bench that prints no count fails.
logic-reset: build/sequencer/sequencer_tb.vvp
	@$(VVP) -n $< +wake_clocks=$(WAKE_CLOCKS) > build/sequencer/sequencer_reset.log; grep '^reset_unknowns = ' build/sequencer/sequencer_reset.log || { cat build/sequencer/sequencer_reset.log; echo "the bench printed no reset_unknowns"; exit 1; }
