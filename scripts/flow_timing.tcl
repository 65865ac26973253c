foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_RCX_RULES FLOW_SPEF FLOW_THROUGH} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_RCX_RULES} {
    if {![file readable $::env($name)]} {
        error "cannot read $::env($name)"
    }
}

# one liberty corner per session, so that no latency mixes two corners
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# the constraints as the flow read them after the clock tree, derates included,
# in the mode that the FT strap selects
if {$::env(FLOW_THROUGH) ni {0 1}} {
    error "FLOW_THROUGH is $::env(FLOW_THROUGH), not 0 or 1"
}
set ::flow_through $::env(FLOW_THROUGH)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# outputs that drive nothing, such as a dummy clock load or a spare complement,
# have no wire to extract
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] != "output"} {
        continue
    }
    set net [$pin net]
    if {$net == "NULL" || [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2} {
        puts "unloaded output [get_full_name $pin]"
    }
}

# slacks. A DOUT latch that meets its setup by borrowing reports a slack of
# exactly zero and hands the borrowed time to the next stage, whose own check
# counts, so such an endpoint is left out of the worst setup slack; a latch
# that misses, or meets without borrowing, still counts.
set worst_setup INF
set borrowing 0
foreach path [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
    set slack [get_property $path slack]
    set pin [get_property $path endpoint]
    set master ""
    if {![catch {[$pin instance] liberty_cell} cell] && $cell != "NULL" && $cell != ""} {
        set master [$cell name]
    }
    if {[string match sky130_fd_sc_hd__dlrt* $master] && abs($slack) < 1e-6} {
        incr borrowing
        continue
    }
    if {$worst_setup == "INF" || $slack < $worst_setup} {
        set worst_setup $slack
    }
}
puts "latch endpoints met by borrowing $borrowing"
if {$worst_setup == "INF"} {
    puts "worst slack max INF"
} else {
    puts [format "worst slack max %.4f" $worst_setup]
}
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {slew cap} -digits 3
