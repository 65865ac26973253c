* model block: conveyor settling on its bitline when IDLE drops the standing current
.include $ROOT/build/spice/rom_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and bias pins
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclamp clamp_source 0 0.3
rclamp clamp_source vclamp 1k
ibias ibias 0 10u
rbias ibias 0 1meg
xbias ibias 0 0 vbp vclamp vdd 0 bias

* column 15 selected, every cell off, latch in reset
vhigh high_source 0 {vdd}
vlow low_source 0 0
rcsel0 low_source csel0 50
rcsel1 low_source csel1 50
rcsel2 low_source csel2 50
rcsel3 high_source csel3 50
rlrst high_source lrst 50
rsae low_source sae 50
rwloff low_source wl_off 50

* IDLE falls at 5.3 ns, where the path's replica drops it
vidle idle_drive 0 pulse({vdd} 0 5.2n 0.2n 0.2n 20n 40n)
ridle idle_drive idle 50

xarr wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off vdd
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vdd 0 rom_array

* data path; vz carries no signal
xmux bl12 bl13 bl14 bl15 csel0 csel1 csel2 csel3 x 0 colmux4
xcv x x z vclamp vbp idle vdd 0 conveyor
vz z sn 0
xlat sn sae lrst q vdd 0 latch
xflop 0 q 0 0 vdd vdd dout sky130_fd_sc_hd__dfxtp_1

* reference path, the other three sinks into the supply
xmuxr rbl 0 0 0 vdd 0 0 0 rx 0 colmux4
xcvr rx rx rz vclamp vbp 0 vdd 0 conveyor
xref rz sn vdd vdd vdd vdd 0 refmirror

* wire loads of the top level
cwidle idle 0 8f
cwx x 0 2f
cwrx rx 0 2f
cwrz rz 0 3f
cwsn sn 0 2f
cwq q 0 4f
cwvbp vbp 0 10f
cwvclamp vclamp 0 10f

.save i(vz) v(idle) v(x) v(sn)

.control
set num_threads=1
tran 10p 12.5n
set wr_singlescale
set wr_vecnames
wrdata conveyor_waves.txt i(vz) v(idle) v(x) v(sn)
.endc
.end
