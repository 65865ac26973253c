drc off
load refmirror

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# via1 of 0.26 um with metal1 and metal2 around it
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Every unit is drawn as two W=2 halves, the diode's too, so that every finger has the
# same width. Each output's halves sit symmetric about the diode at the centre, and
# every finger has its source on the left so that all currents flow the same way.
set drains {dummy OUT0 OUT1 OUT2 OUT3 IN IN IN IN OUT3 OUT2 OUT1 OUT0 dummy}
set pitch 2.9
set width [expr {$pitch * [llength $drains]}]

# device origin is its lower left corner, device centre is 1.29 um right and 1.285 um up
set device_y 1.0
set centre_y [expr {$device_y + 1.285}]
set diffusion_bottom [expr {$centre_y - 0.845}]
set diffusion_top [expr {$centre_y + 1.155}]
set gate_pad_top [expr {$centre_y - 1.005}]

# rails on metal2 above the row, IN nearest
# Each output rail is only as long as its halves are apart, and the 0.5 um gaps hold
# the coupling between neighbouring sense nodes under 2 fF.
set rails {IN 4.0 OUT3 4.8 OUT2 5.6 OUT1 6.4 OUT0 7.2 VSS 8.0 VDD 8.8}
foreach {net bottom} $rails {
    set left $width
    set right 0
    for {set i 0} {$i < [llength $drains]} {incr i} {
        if {[lindex $drains $i] eq $net} {
            set drain [expr {$pitch * $i + $pitch / 2.0 + 1.145}]
            set left [expr {min($left, $drain - 0.3)}]
            set right [expr {max($right, $drain + 0.3)}]
        }
    }
    if {$net eq "VSS" || $net eq "VDD"} {
        set left 0
        set right $width
    }
    dict set rail_left $net $left
    rect metal2 $left $bottom $right [expr {$bottom + 0.3}]
}

# substrate tap along the bottom
rect psubstratepdiff 0.1 0.1 [expr {$width - 0.1}] 0.52
rect psubstratepcontact 0.25 0.225 [expr {$width - 0.25}] 0.395
rect locali 0.17 0.19 [expr {$width - 0.17}] 0.43
rect viali 0.35 0.225 [expr {$width - 0.35}] 0.395
rect metal1 0.2 0.16 [expr {$width - 0.2}] 0.46

set last [expr {[llength $drains] - 1}]
for {set i 0} {$i <= $last} {incr i} {
    set centre [expr {$pitch * $i + $pitch / 2.0}]
    box [expr {$centre - 1.29}]um ${device_y}um [expr {$centre - 1.29}]um ${device_y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 unit$i w 2 l 2 nf 1 m 1 guard 0 topc 0 botc 1

    set source [expr {$centre - 1.145}]
    set drain [expr {$centre + 1.145}]
    set net [lindex $drains $i]

    if {$net eq "dummy"} {
        # gate, source and drain down to the tap
        rect metal1 [expr {$centre - 1.26}] 0.16 [expr {$centre + 1.26}] [expr {$diffusion_bottom + 0.2}]
        # outer strip carries the tap up to the VSS rail
        set outer [expr {$i == 0 ? $source : $drain}]
        set rail [expr {[dict get $rails VSS] + 0.15}]
        rect metal1 [expr {$outer - 0.13}] [expr {$diffusion_top - 0.2}] [expr {$outer + 0.13}] [expr {$rail + 0.13}]
        via1 $outer $rail
        continue
    }

    # source up to the VSS rail
    set rail [expr {[dict get $rails VSS] + 0.15}]
    rect metal1 [expr {$source - 0.13}] [expr {$diffusion_top - 0.2}] [expr {$source + 0.13}] [expr {$rail + 0.13}]
    via1 $source $rail

    # drain up to its own rail
    set rail [expr {[dict get $rails $net] + 0.15}]
    rect metal1 [expr {$drain - 0.13}] [expr {$diffusion_top - 0.2}] [expr {$drain + 0.13}] [expr {$rail + 0.13}]
    via1 $drain $rail
}

# gates of the twelve active fingers on one metal1 line
set first_gate [expr {$pitch * 1.5 - 0.98}]
set last_gate [expr {$pitch * ($last - 0.5) + 0.98}]
rect metal1 $first_gate [expr {$gate_pad_top - 0.32}] $last_gate $gate_pad_top

# gate line up to the IN rail over the drain of the left middle diode finger
set strap [expr {$width / 2.0 - $pitch / 2.0 + 1.145}]
via1 $strap [expr {$gate_pad_top - 0.16}]
rect metal2 [expr {$strap - 0.13}] [expr {$gate_pad_top - 0.32}] [expr {$strap + 0.13}] [expr {[dict get $rails IN] + 0.3}]

# ports in the schematic's order
set index 1
foreach net {IN OUT0 OUT1 OUT2 OUT3 VDD} {
    set bottom [dict get $rails $net]
    set left [dict get $rail_left $net]
    pin $net metal2 $left $bottom [expr {$left + 0.4}] [expr {$bottom + 0.3}] $index
    incr index
}
pin VSS metal1 0.2 0.16 0.6 0.46 $index

select top cell
writeall force
gds write refmirror
quit -noprompt
