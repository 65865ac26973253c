drc off
load latch
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# kit device centred on x y, gates left uncontacted
proc device {name type w l x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 \
        guard 0 topc 0 botc 0
    select cell $name
    set bbox [box values]
    set dx [expr {round($x / 0.005 - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0)}]
    set dy [expr {round($y / 0.005 - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0)}]
    if {$dx < 0} {move w [expr {-$dx}]} elseif {$dx > 0} {move e $dx}
    if {$dy < 0} {move s [expr {-$dy}]} elseif {$dy > 0} {move n $dy}
    select clear
}

# poly contact on a gate line, landing on a first-metal track
proc gate_pad {x y l} {
    set half [expr {max(0.135, $l / 2.0)}]
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    rect locali [expr {$x - 0.095}] [expr {$y - 0.165}] [expr {$x + 0.095}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc track {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# second-metal join between two vias
proc riser {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}]
}

# source or drain strip widened for a via
proc strip {x y w} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - $w / 2.0}] [expr {$x + 0.145}] [expr {$y + $w / 2.0}]
}

set width 10.1
set n_row 1.01
set n_top 1.22
set p_bottom 4.55
set rail_top 6.0

# channel tracks, top to bottom
set t_sae_b 4.1
set t_sn_b 3.6
set t_lrst_b 3.1
set t_sn 2.6
set t_lrst 2.1
set t_sae 1.6

# rails with substrate and well taps
rect metal1 0 0 $width 0.48
rect psd 0.15 0.095 [expr {$width - 0.15}] 0.385
rect psc 0.30 0.155 [expr {$width - 0.30}] 0.325
rect locali 0.22 0.155 [expr {$width - 0.22}] 0.325
rect mcon 0.30 0.155 [expr {$width - 0.30}] 0.325

rect nwell 0 [expr {$p_bottom - 0.31}] $width 6.6
rect metal1 0 $rail_top $width 6.48
rect nsd 0.20 6.095 [expr {$width - 0.20}] 6.385
rect nsc 0.35 6.155 [expr {$width - 0.35}] 6.325
rect locali 0.27 6.155 [expr {$width - 0.27}] 6.325
rect mcon 0.35 6.155 [expr {$width - 0.35}] 6.325

# reset and sense enable inverters, sharing the supply diffusion
device M1 pfet_01v8 0.84 0.15 0.80 4.97
device M3 pfet_01v8 0.84 0.15 1.24 4.97
device M2 nfet_01v8 0.42 0.15 0.80 $n_row
device M4 nfet_01v8 0.42 0.15 1.24 $n_row

# regenerating feedback, stacked on FB_P and FB_N
device M9 pfet_01v8 0.84 0.15 2.30 4.97
device M10 pfet_01v8 0.84 0.15 2.74 4.97
device M12 nfet_01v8 0.42 0.15 2.30 $n_row
device M11 nfet_01v8 0.42 0.15 2.74 $n_row

# reset gate left of SN, input inverter right of it
device M6 pfet_01v8 0.42 0.15 3.80 4.76
device M5 nfet_01v8 0.42 0.15 3.80 $n_row
device M7 pfet_01v8_lvt 1 0.5 5.20 5.05
device M8 nfet_01v8 0.42 0.5 5.20 $n_row

# low clamp, in series with its cut-off on the shared drain diffusion
device M17 nfet_01v8 0.42 1 6.85 $n_row
device M18 nfet_01v8 0.42 0.15 7.715 $n_row

# output gate
device M13 pfet_01v8 1.26 0.15 8.95 5.18
device M14 pfet_01v8 1.26 0.15 9.39 5.18
device M16 nfet_01v8 0.42 0.15 8.95 $n_row
device M15 nfet_01v8 0.42 0.15 9.39 $n_row

# gate lines and contacts; a long gate narrows to 0.15 um outside its device
foreach {x pad} [list 0.80 $t_lrst 1.24 $t_sae 2.74 $t_sn_b 5.20 $t_sn \
        8.95 $t_sae_b 9.39 $t_sn_b] {
    rect poly [expr {$x - 0.075}] $n_top [expr {$x + 0.075}] $p_bottom
    gate_pad $x $pad 0.15
}
rect poly 2.225 [expr {$t_sae_b - 0.165}] 2.375 $p_bottom
gate_pad 2.30 $t_sae_b 0.15
rect poly 2.225 $n_top 2.375 [expr {$t_sae + 0.165}]
gate_pad 2.30 $t_sae 0.15
rect poly 3.725 [expr {$t_lrst_b - 0.165}] 3.875 $p_bottom
gate_pad 3.80 $t_lrst_b 0.15
rect poly 3.725 $n_top 3.875 [expr {$t_lrst + 0.165}]
gate_pad 3.80 $t_lrst 0.15
rect poly 6.775 $n_top 6.925 [expr {$t_sn_b + 0.165}]
gate_pad 6.85 $t_sn_b 0.15
rect poly 7.64 $n_top 7.79 [expr {$t_sae_b + 0.165}]
gate_pad 7.715 $t_sae_b 0.15

# tracks
track $t_sae_b 1.29 9.15
track $t_sn_b 2.54 9.59
track $t_lrst_b 0.35 4.00
track $t_sn 2.83 6.375
track $t_lrst 0.60 4.00
track $t_sae 1.04 2.50

# supply strips
foreach {x top} {1.02 5.39 2.08 5.39 4.805 5.55 8.73 5.81} {
    rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $rail_top
}
foreach x {1.02 2.08 4.805 8.73 9.61} {
    rect metal1 [expr {$x - 0.115}] 0.48 [expr {$x + 0.115}] 0.80
}

# joins between the rows and onto the tracks, each set 30 nm out from its gate
foreach {x p_y p_w t} [list 0.55 4.97 0.84 $t_lrst_b 1.49 4.97 0.84 $t_sae_b \
        2.99 4.97 0.84 $t_sn 3.55 4.76 0.42 $t_sn_b 4.05 4.76 0.42 $t_sn \
        5.625 5.05 1 $t_sn_b] {
    strip $x $p_y $p_w
    strip $x $n_row 0.42
    via1 $x $p_y
    via1 $x $n_row
    via1 $x $t
    riser $x $n_row $p_y
}

# clamp source onto SN, cut-off drain up to the supply rail
strip 6.175 $n_row 0.42
via1 6.175 $n_row
via1 6.175 $t_sn
riser 6.175 $n_row $t_sn
strip 7.935 $n_row 0.42
via1 7.935 $n_row
via1 7.935 6.24
riser 7.935 $n_row 6.24

# output Q from the parallel pull-downs to the series pull-up
strip 9.17 $n_row 0.42
via1 9.17 $n_row
strip 9.64 5.18 1.26
via1 9.64 5.18
riser 9.17 $n_row 2.35
rect metal2 9.04 2.22 9.77 2.48
riser 9.64 2.35 5.18

# ports in schematic order, then named inner nets
set index 0
foreach {name layer x y} [list SN metal1 4.50 $t_sn SAE metal1 1.70 $t_sae \
        LRST metal1 2.00 $t_lrst Q metal2 9.39 2.35 VDD metal1 4.75 6.42 \
        VSS metal1 4.75 0.06] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr index]
}
foreach {name x y} [list SN_B 7.50 $t_sn_b LRST_B 2.00 $t_lrst_b SAE_B 5.80 $t_sae_b] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal1
}

select top cell
writeall force
gds write latch
quit -noprompt
