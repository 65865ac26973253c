FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export VERILOG_DEFINES = -DSYNTHESIS

# row width, 4 at 256 bits and 6 at 1 kbit, set by scripts/flow.sh
ifeq ($(SEQUENCER_ROW_BITS),)
$(error SEQUENCER_ROW_BITS is not set, run the flow through scripts/flow.sh)
endif
export VERILOG_TOP_PARAMS = ROW_BITS $(SEQUENCER_ROW_BITS)

export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow unsets SDC_FILE before the clock tree stage
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# corners
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
# setup binds cold, where the flip-flops' clock-to-output is slowest and most
# paths start at a flip-flop; the timing bench checks ss_100C_1v60 as well
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# dfstp is about 0.6 ns slower from clock to output than dfrtp at ss, so the two
# registers that reset to one use dfbbp, which is 0.25 ns faster
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2

# the rtl sizes its output drivers for the analog loads, and the bench drives
# every input through 50 ohm, so port buffers would only add delay
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_drivers.tcl
export DONT_BUFFER_PORTS = 1

# every legalisation keeps conb_1 padded
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export FLOW_DIR
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.05
# repair with some room, since the timing bench extracts a little more wire
# capacitance than the flow estimates
export SETUP_SLACK_MARGIN = 0.3
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# repeatable runs
export OR_SEED = 7
export SYNTH_REPEATABLE_BUILD = 1

# the rtl's clock root drives the gated sinks with no tree (flow/pre_cts.tcl),
# and the DOUT clock gate takes the port's clock and drives its eight latches
export CTS_ARGS = -repair_clock_nets -no_insertion_delay -clk_nets gated_clock
