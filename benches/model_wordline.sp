* model block: row decoder to the selected cell's gate and to IDLE
.include $ROOT/build/spice/rom_array.spice
.include $ROOT/spice/row_decoder.spice

* supply and bias pins
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclamp clamp_source 0 0.3
rclamp clamp_source vclamp 1k
ibias ibias 0 10u
rbias ibias 0 1meg
xbias ibias 0 0 vbp vclamp vdd 0 bias

* address 7 (row 1, group 3)
vhigh high_source 0 {vdd}
vlow low_source 0 0
rrow0 high_source row0 50
rrow1 low_source row1 50
rrow2 low_source row2 50
rrow3 low_source row3 50

* WLEN high from 5 ns to 15 ns
vwlen wlen_drive 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 9.8n 40n)
rwlen wlen_drive wlen 50

xdec row0 row1 row2 row3 wlen 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 idle rwl vdd 0 row_decoder
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vdd 0 rom_array

* bitlines near the clamp voltage, as during a read
vbl bl_source 0 0.3
rbl0 bl_source bl0 1k
rbl1 bl_source bl1 1k
rbl2 bl_source bl2 1k
rbl3 bl_source bl3 1k
rbl4 bl_source bl4 1k
rbl5 bl_source bl5 1k
rbl6 bl_source bl6 1k
rbl7 bl_source bl7 1k
rbl8 bl_source bl8 1k
rbl9 bl_source bl9 1k
rbl10 bl_source bl10 1k
rbl11 bl_source bl11 1k
rbl12 bl_source bl12 1k
rbl13 bl_source bl13 1k
rbl14 bl_source bl14 1k
rbl15 bl_source bl15 1k
rrbl bl_source rbl 1k

* IDLE into the four data conveyors, each on a clamped X and a sense node at the latch trip
vtrip trip_source 0 0.8
xcv0 x0 x0 z0 vclamp vbp idle vdd 0 conveyor
xcv1 x1 x1 z1 vclamp vbp idle vdd 0 conveyor
xcv2 x2 x2 z2 vclamp vbp idle vdd 0 conveyor
xcv3 x3 x3 z3 vclamp vbp idle vdd 0 conveyor
rx0 bl_source x0 1k
rx1 bl_source x1 1k
rx2 bl_source x2 1k
rx3 bl_source x3 1k
rz0 trip_source z0 10k
rz1 trip_source z1 10k
rz2 trip_source z2 10k
rz3 trip_source z3 10k

* wire loads of the top level
cwwlen wlen 0 4f
cwidle idle 0 8f
cwx0 x0 0 2f
cwx1 x1 0 2f
cwx2 x2 0 2f
cwx3 x3 0 2f
cwvbp vbp 0 10f
cwvclamp vclamp 0 10f

.save v(wlen) v(xarr.wl1_15) v(idle) v(vdd)

.control
set num_threads=1
tran 10p 20n
set wr_singlescale
set wr_vecnames
wrdata wordline_waves.txt v(wlen) v(xarr.wl1_15) v(idle) v(vdd)
.endc
.end
