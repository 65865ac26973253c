drc off
load colmux4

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

# The channel width runs along the bitlines, so a gate takes only its length and two
# contacts across (0.73 um of diffusion). The four gates therefore sit unfolded at
# the 1.2 um column pitch of a logic-rule cell, and W sets the row height instead.
set pitch 1.2
set width 4.8

# device origin is its lower left corner, device centre is 0.365 um right and 2.285 um up
set device_y 2.9
set centre_y [expr {$device_y + 2.285}]
set diffusion_top [expr {$centre_y + 2.0}]
set gate_pad_top [expr {$centre_y - 2.035}]

# substrate tap along the bottom
rect psubstratepdiff 0.1 0.1 [expr {$width - 0.1}] 0.52
rect psubstratepcontact 0.25 0.225 [expr {$width - 0.25}] 0.395
rect locali 0.17 0.19 [expr {$width - 0.17}] 0.43
rect viali 0.35 0.225 [expr {$width - 0.35}] 0.395
rect metal1 0.2 0.16 [expr {$width - 0.2}] 0.46

# select rails on metal2, SEL0 lowest
set rail_bottom {0.75 1.25 1.75 2.25}
foreach bottom $rail_bottom {
    rect metal2 0 $bottom $width [expr {$bottom + 0.3}]
}

# X rail on metal2 above the gates
set x_rail 8.0
rect metal2 0 [expr {$x_rail - 0.15}] $width [expr {$x_rail + 0.15}]

# pass gates, bitline on the left contact, X on the right
for {set i 0} {$i < 4} {incr i} {
    set centre [expr {$pitch * $i + $pitch / 2.0}]
    box [expr {$centre - 0.365}]um ${device_y}um [expr {$centre - 0.365}]um ${device_y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 pass$i w 4 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1

    # gate down to its own select rail
    set rail [expr {[lindex $rail_bottom $i] + 0.15}]
    rect metal1 [expr {$centre - 0.16}] [expr {$rail - 0.15}] [expr {$centre + 0.16}] $gate_pad_top
    via1 $centre $rail

    # bitline up to the top edge
    rect metal1 [expr {$centre - 0.335}] [expr {$diffusion_top - 0.2}] [expr {$centre - 0.105}] 9.0

    # drain up to the X rail
    rect metal1 [expr {$centre + 0.09}] [expr {$diffusion_top - 0.2}] [expr {$centre + 0.35}] [expr {$x_rail + 0.16}]
    via1 [expr {$centre + 0.22}] $x_rail
}

# ports in the schematic's order
for {set i 0} {$i < 4} {incr i} {
    set centre [expr {$pitch * $i + $pitch / 2.0}]
    pin BL$i metal1 [expr {$centre - 0.335}] 8.7 [expr {$centre - 0.105}] 9.0 [expr {$i + 1}]
}
for {set i 0} {$i < 4} {incr i} {
    set bottom [lindex $rail_bottom $i]
    pin SEL$i metal2 0 $bottom 0.3 [expr {$bottom + 0.3}] [expr {$i + 5}]
}
pin X metal2 0 [expr {$x_rail - 0.15}] 0.3 [expr {$x_rail + 0.15}] 9
pin VSS metal1 0.2 0.16 0.6 0.46 10

select top cell
writeall force
gds write colmux4
quit -noprompt
