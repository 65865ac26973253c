current_design sequencer

# clock
create_clock -name CLK -period 5.0 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# bench drive, 200 ps edges through 50 ohm
set_input_transition 0.2 [all_inputs]

# PD is asynchronous. Its synchroniser takes it, and the synchroniser's output
# into the gated logic is timed as usual. Its other loads (the parked LRST and
# SAE, the wake-up state) act on a level with no clock.
set_false_path -from [get_ports PD]

# FT is a strap. The timing bench sets flow_through to time each mode. The flow
# fixes only the DOUT clock's sense and leaves FT free in the logic, so that it
# repairs the paths of both modes.
if {[info exists ::flow_through]} {
    set_case_analysis $::flow_through [get_ports FT]
} else {
    set_case_analysis 0 [get_pins dout_clock_select/B]
}
set flow_through_mode [expr {[info exists ::flow_through] && $::flow_through}]

# While RST_N is low the read state holds the DOUT clock gate shut, so the DOUT
# latches see no gate edge within a cycle of RST_N's release
set_false_path -from [get_ports RST_N] -to [get_pins -hierarchical dout_latch*/RESET_B]

# control inputs change 1 ns after a falling clock edge
set control_inputs [get_ports {RST_N READ ADDR[*] SAE_DLY[*]}]
set_input_delay 1.0 -clock CLK -clock_fall $control_inputs

# Q is valid at most 2.1 ns after rise k (SAE's 1.8 ns below and the latch's
# 0.28 ns at ss), and resets no sooner than 0.3 ns after rise k+1
set_input_delay -max 2.1 -clock CLK [get_ports {Q[*]}]
set_input_delay -min 0.3 -clock CLK [get_ports {Q[*]}]

# Analog controls change on both clock edges, and an output delay against both
# edges leaves each edge 2.5 ns less that delay, since the next edge is half a
# period away. ROW, CSEL and WLEN get the whole half cycle, because the read path
# then settles (3.8 ns after the wordline at fs and 105 C) well before LRST falls
# at fall k-1, 7.5 ns after rise 0. LRST gets it too, which leaves the sense node
# at least SAE's own delay to integrate, more than the 0.75 ns that 200 mV needs at
# fs. SAE gets 1.8 ns, so that Q reaches the DOUT register before fall k.
set slow_outputs [get_ports {ROW[*] CSEL[*] WLEN LRST}]
set_output_delay -max 0.0 -clock CLK $slow_outputs
set_output_delay -max 0.0 -clock CLK -clock_fall -add_delay $slow_outputs
set_output_delay -min 0.0 -clock CLK -add_delay $slow_outputs

set_output_delay -max 0.7 -clock CLK [get_ports SAE]
set_output_delay -max 0.7 -clock CLK -clock_fall -add_delay [get_ports SAE]
set_output_delay -min 0.0 -clock CLK -add_delay [get_ports SAE]

# Registered DOUT valid within 2.3 ns of fall k, with the pin's load below. The
# access limit at k = 2 leaves 2.5 ns, and 0.2 ns is kept for the bench's own
# clock edge, which reaches CLK through 50 ohm with 200 ps of rise. Flow-through
# DOUT, from Q through the slave latch, must come within 3.8 ns of rise k, 1 ns
# ahead of the registered budget. The master latches take no part in it.
if {$flow_through_mode} {
    set_output_delay -max 1.2 -clock CLK [get_ports {DOUT[*]}]
    set_output_delay -min 0.0 -clock CLK -add_delay [get_ports {DOUT[*]}]
    set_false_path -to [get_pins -hierarchical dout_latch*master/D]
} else {
    set_output_delay -max 2.7 -clock CLK -clock_fall [get_ports {DOUT[*]}]
    set_output_delay -min 0.0 -clock CLK -clock_fall -add_delay [get_ports {DOUT[*]}]
}

# WAKE only has to fall within the clock after the count ends
set_output_delay -max 0.0 -clock CLK [get_ports WAKE]
set_output_delay -min 0.0 -clock CLK -add_delay [get_ports WAKE]

# loads in pF, gate capacitance of the analog inputs and their wires
set_load 0.040 [get_ports {CSEL[*]}]
# WLEN drives one gate of the row decoder, which buffers it
set_load 0.010 [get_ports WLEN]
set_load 0.020 [get_ports {SAE LRST}]
set_load 0.010 [get_ports WAKE]
set_load 0.010 [get_ports {ROW[*]}]
# inv_1 input and 10 fF
set_load 0.0124 [get_ports {DOUT[*]}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
