* supply rejection to the clamped bitline of one data path at 10 MHz
.include $ROOT/build/spice/rom_array_full.spice

* supply at the corner's own limit (1.62 V at ss, sf, fs), not at the ripple's centre
* supply and bench references
vdd vdd_source 0 dc {vdd} ac 1
rdd vdd_source vdd 0.5
vss vss 0 0
vclamp clamp_source 0 0.3
rclamp clamp_source vclamp 1k
ibias ibias 0 10u
ribias ibias 0 1meg

* logic levels
vhigh high_source 0 {vdd}
rpa high_source pa 50
rpb high_source pb 50
rwlen high_source wlen 50
rsel high_source sel_on 50
rref high_source ref_sel 50
rlrst high_source lrst 50
vlow low_source 0 0
rlow low_source sel_off 50
ridle low_source idle 50
rsae low_source sae 50
rwloff low_source wl_off 50

* row 0 from its own driver
xdriver pa pb wlen wl0 vdd vss wl_driver
xarray wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off vdd
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vdd vss rom_array

* data path, column 5 in group 1, on a bitline with all sixteen drains
* vix is an ammeter and carries no signal
xmux bl4 bl5 bl6 bl7 sel_off sel_on sel_off sel_off xm vss colmux4
vix xm x 0
xconv x x sn vclamp vbp idle vdd vss conveyor
xlatch sn sae lrst q vdd vss latch
cwq q vss 5f

* reference path
xrmux rbl vss vss vss ref_sel sel_off sel_off sel_off rx vss colmux4
xrconv rx rx rz vclamp vbp vss vdd vss conveyor
xref rz vdd sn vdd vdd vdd vss refmirror
xbias ibias vss vss vbp vclamp vdd vss bias

.control
set num_threads=1
op
set point_op = $curplot
let i_clamp = abs(i(vix))
let x_mv = 1000*v(x)
let wl_mv = 1000*v(wl0)
echo "info x_mv $&x_mv wl_mv $&wl_mv i_clamp $&i_clamp"

* x must sit on the clamp and the cell must be on
ac lin 3 9meg 11meg
let rejection_db = 1e31
let rejection_db = db(v(vdd)[1]/v(x)[1])
let x_op = {$point_op}.x_mv
let i_op = {$point_op}.i_clamp
if abs(frequency[1] - 10e6) > 1 or x_op < 250 or x_op > 350 or i_op < 10e-6
  let rejection_db = 1e31
end
if rejection_db > 1e30
  echo "rejection_db = nan"
else
  echo "rejection_db = $&rejection_db"
end
.endc
.end
