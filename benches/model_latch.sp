* model block: sense node capacitance and sense enable to output, a read of a 1 then of a 0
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

* column 15 selected, IDLE low
vhigh high_source 0 {vdd}
vlow low_source 0 0
rcsel0 low_source csel0 50
rcsel1 low_source csel1 50
rcsel2 low_source csel2 50
rcsel3 high_source csel3 50
ridle low_source idle 50
rwloff low_source wl_off 50

* row 0 (coded at column 15) on for the first read and off from 14 ns for the second
vwl wl_drive 0 pulse({vdd} 0 13.9n 0.2n 0.2n 40n 80n)
rwl wl_drive wl0 50

* read timing of k = 2 every 14 ns: LRST falls at 8.5 ns, SAE rises 2.5 ns later
vlrst lrst_drive 0 pulse({vdd} 0 8.4n 0.2n 0.2n 5.3n 14n)
rlrst lrst_drive lrst 50
vsae sae_drive 0 pulse(0 {vdd} 10.9n 0.2n 0.2n 2.8n 14n)
rsae sae_drive sae 50

xarr wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off vdd
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vdd 0 rom_array

* data path; vz and vsink carry no signal
xmux bl12 bl13 bl14 bl15 csel0 csel1 csel2 csel3 x 0 colmux4
xcv x x z vclamp vbp idle vdd 0 conveyor
vz z sn 0
xlat sn sae lrst q vdd 0 latch
xflop 0 q 0 0 vdd vdd dout sky130_fd_sc_hd__dfxtp_1

* reference path, the other three sinks into the supply
xmuxr rbl 0 0 0 vdd 0 0 0 rx 0 colmux4
xcvr rx rx rz vclamp vbp 0 vdd 0 conveyor
xref rz sink vdd vdd vdd vdd 0 refmirror
vsink sn sink 0

* wire loads of the top level
cwidle idle 0 8f
cwx x 0 2f
cwrx rx 0 2f
cwrz rz 0 3f
cwsn sn 0 2f
cwq q 0 4f
cwsae sae 0 8f
cwlrst lrst 0 8f
cwvbp vbp 0 10f
cwvclamp vclamp 0 10f

.save i(vz) i(vsink) v(sn) v(q) v(sae) v(lrst) v(vdd)

.control
set num_threads=1
tran 10p 27n
set wr_singlescale
set wr_vecnames
wrdata latch_waves.txt i(vz) i(vsink) v(sn) v(q) v(sae) v(lrst) v(vdd)
.endc
.end
