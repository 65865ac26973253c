drc off
load conveyor

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# vias with the metal around them, centred on x y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# PMOS diffusions all start at this height
set base 13.9

# compensation resistor along the left edge, MIM beside it under the OTA
device R1 sky130_fd_pr__res_high_po_0p35 0.3 0.3 l 20 nx 1 ny 1
device C1 sky130_fd_pr__cap_mim_m3_1 2.6 0.8 w 9 l 9 nx 1 ny 1

# OTA input pair as ABBA halves of W=10, VCLAMP gates contacted below, XS gates above
set pair {M2A 3.0 M3A 4.6 M3B 6.2 M2B 7.8}
foreach {name x} $pair {
    if {[string match M2* $name]} {
        device $name sky130_fd_pr__pfet_01v8 $x [expr {$base - 0.5}] w 10 l 0.3 nf 1 m 1 guard 0 topc 0 botc 1
    } else {
        device $name sky130_fd_pr__pfet_01v8 $x [expr {$base - 0.31}] w 10 l 0.3 nf 1 m 1 guard 0 topc 1 botc 0
    }
}
device M1 sky130_fd_pr__pfet_01v8 9.5 [expr {$base - 0.5}] w 8 l 1 nf 1 m 1 guard 0 topc 0 botc 1

# mirror row: dummy, diode, output, output, diode, dummy; the drains of each half
# face the centre, so each pair of units carries current both ways
set mirror {
    MD1 sky130_fd_pr__pfet_01v8_lvt 12.0
    M7 sky130_fd_pr__pfet_01v8_lvt 14.0
    M9 sky130_fd_pr__pfet_01v8_lvt 16.0
    M10 sky130_fd_pr__pfet_01v8_lvt 18.0
    M8 sky130_fd_pr__pfet_01v8_lvt 20.0
    MD2 sky130_fd_pr__pfet_01v8_lvt 22.0
}
foreach {name type x} $mirror {
    device $name $type $x [expr {$base - 0.5}] w 6 l 1 nf 1 m 1 guard 0 topc 0 botc 1
}

# NMOS load, clamp and replica cell
device M4 sky130_fd_pr__nfet_01v8 14.4 8.6 w 1 l 1 nf 1 m 1 guard 0 topc 1 botc 0
device M5 sky130_fd_pr__nfet_01v8 16.3 8.6 w 1 l 1 nf 1 m 1 guard 0 topc 1 botc 0
device M6 sky130_fd_pr__nfet_01v8_lvt 18.6 5.8 w 5 l 0.15 nf 4 m 1 guard 0
device M11 sky130_fd_pr__nfet_01v8 21.5 2.0 w 0.42 l 0.45 nf 1 m 1 guard 0 topc 1 botc 0

# nwell with its tap and the VDD rail along the top
rect nwell 2.6 13.3 24.3 25.8
rect nsubstratendiff 2.9 24.9 24.0 25.4
rect nsubstratencontact 3.05 25.065 23.85 25.235
rect locali 2.95 24.985 23.95 25.315
rect viali 3.05 25.065 23.85 25.235
rect metal1 2.9 24.8 24.0 25.5

# substrate tap and the VSS rail along the bottom, joined to the resistor's guard ring
rect psubstratepdiff 2.3 0.05 24.0 0.55
rect psubstratepcontact 2.45 0.215 23.85 0.385
rect locali 2.35 0.13 23.95 0.47
rect viali 2.45 0.215 23.85 0.385
rect viali 0.5 0.215 1.58 0.385
rect metal1 0.3 0.1 24.0 0.5

# VSS straps of the NMOS sources and the MIM bottom plate
rect metal1 14.43 0.3 14.66 8.8
rect metal1 17.62 0.3 17.85 8.8
rect metal1 22.27 0.3 22.5 2.2
via1 12.4 0.3
rect metal2 12.26 0.14 12.54 1.4
via2 12.4 1.3

# VDD straps of the mirror, dummies and tail sources
foreach x {12.21 13.5 14.21 16.21 19.5 21.5 22.21 23.5} {
    rect metal1 $x 19.8 [expr {$x + 0.23}] 24.9
}
rect metal1 11.0 21.8 11.23 24.9

# dummies: gate tied to the source strip beside it
rect metal1 13.2 13.465 13.73 13.95
rect metal1 22.21 13.465 22.8 13.95

# PG: mirror gates, both diode drains, the clamp drains. The clamp's two inner
# strips are its drains, so the mirror gate carries the smaller junction
rect metal1 14.49 13.465 21.45 13.695
rect metal1 15.4 13.465 15.73 13.95
rect metal1 20.21 13.465 20.55 13.95
via1 19.7 13.58
rect metal2 19.56 9.34 19.84 13.74
rect metal2 19.095 9.34 20.315 9.66
via1 19.225 9.5
via1 20.185 9.5
tag PG metal1 16.0 13.465 16.4 13.695

# Z: the two output drains face each other
rect metal1 17.5 16.6 18.44 17.4
via1 17.97 17.0
rect metal2 17.84 16.84 24.3 17.16

# TAIL: tail drain and the four pair sources
rect metal1 3.8 16.8 5.04 17.2
rect metal1 7.0 16.8 8.24 17.2
via1 4.42 17.0
via1 7.62 17.0
via1 9.825 17.0
rect metal2 4.29 16.84 9.955 17.16
tag TAIL metal2 5.5 16.84 6.0 17.16

# pair gates
rect metal1 3.475 13.465 8.565 13.695
rect metal1 5.075 24.105 6.965 24.335

# NM: outer pair drains, down to the load gates
via1 3.325 15.3
via1 8.715 15.3
rect metal2 3.195 15.14 8.845 15.46
rect metal2 8.585 11.34 8.845 15.46
rect metal2 8.585 11.34 15.19 11.66
rect metal2 14.91 9.84 15.19 11.66
via1 15.05 10.0
rect metal1 14.71 9.89 17.57 10.12
rect metal1 15.6 9.7 15.95 10.12
tag NM metal2 10.0 11.34 10.5 11.66

# GC: inner pair drains, load drain, clamp gates and resistor
rect metal1 5.4 23.14 6.64 23.46
rect metal1 5.4 14.2 6.64 14.8
via1 1.04 23.3
via1 6.02 23.3
rect metal2 0.91 23.14 6.15 23.46
via1 5.7 14.5
via2 6.3 14.5
rect metal2 5.57 14.34 6.44 14.66
rect metal3 6.15 11.95 6.45 14.5
rect metal3 6.15 11.95 18.5 12.25
via1 16.445 9.35
via2 16.445 8.85
rect metal2 16.305 8.665 16.585 9.51
rect metal3 16.295 8.69 16.595 12.0
rect metal1 18.2 5.85 18.43 11.63
rect metal1 18.2 11.4 20.57 11.63
rect metal1 18.2 5.85 20.09 6.08
via1 18.32 11.5
via2 18.32 12.1
rect metal2 18.18 11.34 18.46 12.285
tag GC metal3 10.0 11.95 10.5 12.25

# ZC: lower resistor head up to the MIM top plate
via1 1.04 2.6
via2 1.04 2.0
rect metal2 0.9 1.8 1.18 2.76
via3 1.04 1.4
rect metal3 0.875 1.2 1.205 2.165
rect metal4 0.875 1.235 3.4 1.565
tag ZC metal4 2.0 1.235 2.4 1.565

# X: clamp sources and replica drain
via1 18.745 7.0
via1 19.705 7.0
via1 20.665 7.0
via1 21.645 2.34
rect metal2 18.615 6.84 24.3 7.16
rect metal2 21.515 2.18 21.775 7.16

# IDLE: replica gate out to the edge
rect metal1 21.81 2.71 24.3 2.94

# ports in the schematic's order
pin X metal2 23.9 6.84 24.3 7.16
pin XS metal1 5.075 24.105 6.965 24.335
pin Z metal2 23.9 16.84 24.3 17.16
pin VCLAMP metal1 3.475 13.465 8.565 13.695
pin VBP metal1 9.99 13.465 10.95 13.695
pin IDLE metal1 23.9 2.71 24.3 2.94
pin VDD metal1 2.9 24.8 24.0 25.5
pin VSS metal1 0.3 0.1 24.0 0.5

select top cell
writeall force
gds write conveyor
quit -noprompt
