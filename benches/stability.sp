* clamp loop stability of one data path, Tian's method at the bitline break
.include $ROOT/build/spice/rom_array_full.spice
.param wl_gate={vdd}

* supply at the corner's own limit (1.62 V at ss, sf, fs), not at the ripple's centre
* supply and bench references
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vss vss 0 0
vclamp clamp_source 0 0.3
rclamp clamp_source vclamp 1k
ibias ibias 0 10u
ribias ibias 0 1meg

* logic levels
vhigh high_source 0 {vdd}
rsel high_source sel_on 50
rref high_source ref_sel 50
vlow low_source 0 0
rlow low_source sel_off 50
ridle low_source idle 50
rsae low_source sae 50
rlrst high_source lrst 50
rwloff low_source wl_off 50

* row 0 through a gate resistor, the other rows off
vwl wl_source 0 {wl_gate}
rwl wl_source wl0 1k
xarray wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off vdd
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl vdd vss rom_array

* data path, column 5 in group 1, on a bitline with all sixteen drains
* vix, viz and vicv are ammeters and carry no signal
xmux bl4 bl5 bl6 bl7 sel_off sel_on sel_off sel_off xm vss colmux4
vix xm x 0
vbreak xs x dc 0 ac 1
iinject 0 x dc 0 ac 0
vicv vdd cv_vdd 0
xconv x xs z vclamp vbp idle cv_vdd vss conveyor
viz z sn 0
xlatch sn sae lrst q vdd vss latch
cwq q vss 5f

* reference path
xrmux rbl vss vss vss ref_sel sel_off sel_off sel_off rx vss colmux4
xrconv rx rx rz vclamp vbp vss vdd vss conveyor
xref rz vdd sn vdd vdd vdd vss refmirror
xbias ibias vss vss vbp vclamp vdd vss bias

* headroom replicas: kit devices of the tail, the input on XS and the clamp, each held
* at its conveyor device's terminal voltages, because a drawn conveyor's own devices
* are renumbered in the extraction and cannot be read by name
xrtail rtail_d rtail_g rtail_s rtail_s sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
ertail_d rtail_d 0 xconv.tail 0 1
ertail_g rtail_g 0 vbp 0 1
ertail_s rtail_s 0 cv_vdd 0 1
xrinput rinput_d rinput_g rinput_s rinput_b sky130_fd_pr__pfet_01v8 L=0.3 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
erinput_d rinput_d 0 xconv.gc 0 1
erinput_g rinput_g 0 xs 0 1
erinput_s rinput_s 0 xconv.tail 0 1
erinput_b rinput_b 0 cv_vdd 0 1
xrclamp rclamp_d rclamp_g rclamp_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
erclamp_d rclamp_d 0 xconv.pg 0 1
erclamp_g rclamp_g 0 xconv.gc 0 1
erclamp_s rclamp_s 0 x 0 1

.control
set num_threads=1

* operating point at i_on
op
let tail_margin_mv = 1e31
let ceiling_margin_mv = 1e31
let clamp_vds_margin_mv = 1e31
let mux_drop_mv = 1e31
let mirror_error_pct = 1e31
let conveyor_ua = 1e31
let tail_margin_mv = 1000*(v(cv_vdd) - v(xconv.tail) - abs(@m.xrtail.msky130_fd_pr__pfet_01v8[vdsat]))
let ceiling_margin_mv = 1000*(v(xconv.tail) - abs(@m.xrinput.msky130_fd_pr__pfet_01v8[vdsat]) - v(xconv.gc))
let clamp_vds_margin_mv = 1000*(v(xconv.pg) - v(x) - abs(@m.xrclamp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let mux_drop_mv = 1000*(v(x) - v(bl5))
let i_clamp = abs(i(vix))
let i_copy = abs(i(viz))
let mirror_error_pct = 100*(i_copy/i_clamp - 1)
let conveyor_ua = 1e6*abs(i(vicv))
let x_mv = 1000*v(x)
if tail_margin_mv > 1e30
  echo "tail_margin_mv = nan"
else
  echo "tail_margin_mv = $&tail_margin_mv"
end
if ceiling_margin_mv > 1e30
  echo "ceiling_margin_mv = nan"
else
  echo "ceiling_margin_mv = $&ceiling_margin_mv"
end
if clamp_vds_margin_mv > 1e30
  echo "clamp_vds_margin_mv = nan"
else
  echo "clamp_vds_margin_mv = $&clamp_vds_margin_mv"
end
let sn_mv = 1000*v(sn)
let supply = v(vdd_source)
set supply = "$&supply"
echo "info x_mv $&x_mv sn_mv $&sn_mv mux_drop_mv $&mux_drop_mv mirror_error_pct $&mirror_error_pct conveyor_ua $&conveyor_ua i_clamp $&i_clamp"

* margin over the clamp current, i_on last
set pm_min = 1e31
set pm_on = 1e31
foreach gate 0 0.3 0.4 0.5 0.6 0.7 0.9 $supply
  alter vwl dc = $gate
  alter @vbreak[acmag] = 1
  alter @iinject[acmag] = 0
  op
  set point_op = $curplot
  let i_clamp = abs(i(vix))
  ac dec 20 1 100g
  set voltage_run = $curplot
  let v1 = v(xs)
  let i1 = -i(vbreak)
  alter @vbreak[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1 100g
  let e = 2*({$voltage_run}.i1*v(xs) - {$voltage_run}.v1*(-i(vbreak))) + {$voltage_run}.v1 - i(vbreak)
  let t = 1/e - 1
  let gain = mag(t)
  let phase = cph(t)*180/pi
  let n = length(gain)
  let pm = 1e31
  let k = 0
  if abs(phase[0]) < 90
    while k < n - 1
      if gain[k] >= 1 and gain[k+1] < 1 and pm > 1e30
        let share = ln(gain[k])/(ln(gain[k]) - ln(gain[k+1]))
        let pm = 180 + phase[k] + share*(phase[k+1] - phase[k])
        let fc = real(frequency[k])
      end
      let k = k + 1
    end
  end
  let i_clamp = {$point_op}.i_clamp
  if pm < 1e30
    echo "info gate $gate i_clamp $&i_clamp pm $&pm fc $&fc"
    if pm < $pm_min
      set pm_min = "$&pm"
    end
    set pm_on = "$&pm"
  else
    if gain[0] < 1 and abs(phase[0]) < 90
      echo "info gate $gate i_clamp $&i_clamp loop gain below unity"
    else
      echo "info gate $gate i_clamp $&i_clamp no unity crossing"
      set pm_min = -1e31
    end
    set pm_on = 1e31
  end
end
if $pm_on > 1e30
  echo "phase_margin_deg = nan"
else
  echo "phase_margin_deg = $pm_on"
end
if $pm_min > 1e30 or $pm_min < -1e30
  echo "pm_sweep_min_deg = nan"
else
  echo "pm_sweep_min_deg = $pm_min"
end
.endc
.end
