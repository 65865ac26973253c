* model path: read of a 0 at address 7 from the idle state, sense current of bit 3
.include $ROOT/build/spice/rom_array.spice
.include $ROOT/spice/row_decoder.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and bias pins
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclamp clamp_source 0 0.3
rclamp clamp_source vclamp 1k
ibias ibias 0 10u
rbias ibias 0 1meg
xbias ibias 0 0 vbp vclamp vdd 0 bias

* address 7 (row 1, group 3) held from the previous read
vhigh high_source 0 {vdd}
vlow low_source 0 0
rrow0 high_source row0 50
rrow1 low_source row1 50
rrow2 low_source row2 50
rrow3 low_source row3 50
rcsel0 low_source csel0 50
rcsel1 low_source csel1 50
rcsel2 low_source csel2 50
rcsel3 high_source csel3 50

* k = 2 from rise 0 at 5 ns: WLEN at rise 0, LRST falls at 12.5 ns, SAE rises at 15 ns
vwlen wlen_drive 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 12.3n 40n)
rwlen wlen_drive wlen 50
vlrst lrst_drive 0 pulse({vdd} 0 12.4n 0.2n 0.2n 7.3n 40n)
rlrst lrst_drive lrst 50
vsae sae_drive 0 pulse(0 {vdd} 14.9n 0.2n 0.2n 4.8n 40n)
rsae sae_drive sae 50

xdec row0 row1 row2 row3 wlen 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 idle rwl vdd 0 row_decoder
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vdd 0 rom_array

* four data paths; vz carries Z3 into SN3 and no signal of its own
xmux0 bl0 bl1 bl2 bl3 csel0 csel1 csel2 csel3 x0 0 colmux4
xmux1 bl4 bl5 bl6 bl7 csel0 csel1 csel2 csel3 x1 0 colmux4
xmux2 bl8 bl9 bl10 bl11 csel0 csel1 csel2 csel3 x2 0 colmux4
xmux3 bl12 bl13 bl14 bl15 csel0 csel1 csel2 csel3 x3 0 colmux4
xcv0 x0 x0 sn0 vclamp vbp idle vdd 0 conveyor
xcv1 x1 x1 sn1 vclamp vbp idle vdd 0 conveyor
xcv2 x2 x2 sn2 vclamp vbp idle vdd 0 conveyor
xcv3 x3 x3 z3 vclamp vbp idle vdd 0 conveyor
vz z3 sn3 0
xlat0 sn0 sae lrst q0 vdd 0 latch
xlat1 sn1 sae lrst q1 vdd 0 latch
xlat2 sn2 sae lrst q2 vdd 0 latch
xlat3 sn3 sae lrst q3 vdd 0 latch

* reference path
xmuxr rbl 0 0 0 vdd 0 0 0 rx 0 colmux4
xcvr rx rx rz vclamp vbp 0 vdd 0 conveyor
xref rz sn0 sn1 sn2 sn3 vdd 0 refmirror

* Q into the DOUT flop, its clock held low
xflop 0 q3 0 0 vdd vdd dout3 sky130_fd_sc_hd__dfxtp_1

* wire loads of the top level
cwwlen wlen 0 4f
cwidle idle 0 8f
cwcsel0 csel0 0 6f
cwcsel1 csel1 0 6f
cwcsel2 csel2 0 6f
cwcsel3 csel3 0 6f
cwrow0 row0 0 3f
cwrow1 row1 0 3f
cwrow2 row2 0 3f
cwrow3 row3 0 3f
cwsae sae 0 8f
cwlrst lrst 0 8f
cwx0 x0 0 2f
cwx1 x1 0 2f
cwx2 x2 0 2f
cwx3 x3 0 2f
cwrx rx 0 2f
cwrz rz 0 3f
cwsn0 sn0 0 2f
cwsn1 sn1 0 2f
cwsn2 sn2 0 2f
cwsn3 sn3 0 2f
cwq3 q3 0 4f
cwvbp vbp 0 10f
cwvclamp vclamp 0 10f

.save v(wlen) v(xarr.wl1_15) v(idle) v(lrst) v(sae) i(vz) v(sn3) v(q3) v(x3) v(vdd)

.control
set num_threads=1
tran 10p 16n
set wr_singlescale
set wr_vecnames
wrdata path_waves.txt v(wlen) v(xarr.wl1_15) v(idle) v(lrst) v(sae) i(vz) v(sn3) v(q3) v(x3) v(vdd)
.endc
.end
