source $::env(FLOW_DIR)/padding.tcl

# no clock tree: the rtl's own clkbuf_16 behind the port's clock gate drives
# every sink. Two levels of tree behind the gate cost 0.5 ns at ss, and the
# block is small enough for one net's skew.
proc clock_tree_synthesis {args} {
    puts "clock tree left out, the rtl's clock_root drives gated_clock"
}
