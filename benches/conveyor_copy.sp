* conveyor copy error of Z against X with one cell on

vdd vdd 0 {vdd}
vss vss 0 0

* clamp reference through its source impedance
vclamp clamp_source 0 0.3
rclamp clamp_source vclamp 1k

* OTA tail bias from a diode like the bias cell's
ibias vbp 0 10u
ribias vbp 0 1meg
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* logic levels through 50 ohm: wordline high, replica cell off
vhigh high_source 0 {vdd}
rgate high_source wl 50
vlow low_source 0 0
ridle low_source idle 50

* one array cell on, its current measured on the way in
vcell x cell 0
xcell cell wl vss vss sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* Z held near the latch trip voltage
vz z 0 0.85

xconv x x z vclamp vbp idle vdd vss conveyor

.control
set num_threads=1
op
let x_mv = 1000*v(x)
let x_ua = 1e6*i(vcell)
let z_ua = 1e6*i(vz)
let copy_error = 100*(z_ua/x_ua - 1)
echo "info x_mv $&x_mv x_ua $&x_ua z_ua $&z_ua vbp $&v(vbp)"

* X must sit on the clamp with the cell's current through it
if x_mv < 250 or x_mv > 350 or x_ua < 10
  echo "copy_error_pct = nan"
else
  echo "copy_error_pct = $&copy_error"
end
.endc
.end
