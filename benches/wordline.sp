* wordline driver into a fully coded row
.include $ROOT/build/spice/rom_array_full.spice

vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vss vss 0 0

* predecoded lines held high, WLEN pulsed
vhigh high_source 0 {vdd}
rpa high_source pa 50
rpb high_source pb 50
vwlen wlen_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 10n 30n)
rwlen wlen_source wlen 50
cwlen wlen vss 4f
vlow low_source 0 0
rwloff low_source wl_off 50

xdriver pa pb wlen wl0 vdd vss wl_driver
xarray wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off vdd
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vdd vss rom_array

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

.control
set num_threads=1
save v(wlen) v(xarray.wl0_15) v(vdd)
tran 5p 25n
meas tran supply find v(vdd) at=0.5n > /dev/null
let half = supply/2
meas tran rise_ns trig v(wlen) val=$&half rise=1 targ v(xarray.wl0_15) val=$&half rise=1 > /dev/null
meas tran fall_ns trig v(wlen) val=$&half fall=1 targ v(xarray.wl0_15) val=$&half fall=1 > /dev/null
let wl_rise_ns = 1e9*rise_ns
let wl_fall_ns = 1e9*fall_ns
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
.endc
.end
