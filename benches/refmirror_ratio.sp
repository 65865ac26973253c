* refmirror output current against half the input current

vdd vdd 0 {vdd}
vss vss 0 0

* reference current with the conveyor output's finite impedance
iref vdd feed 50u
rref vdd feed 1meg
vin feed in 0

* outputs held at the latch trip voltage
vout0 out0 0 0.85
vout1 out1 0 0.85
vout2 out2 0 0.85
vout3 out3 0 0.85

xref in out0 out1 out2 out3 vdd vss refmirror

.control
set num_threads=1
op
let half_ua = 0.5e6*i(vin)
let error0 = 100*(-1e6*i(vout0)/half_ua - 1)
let error1 = 100*(-1e6*i(vout1)/half_ua - 1)
let error2 = 100*(-1e6*i(vout2)/half_ua - 1)
let error3 = 100*(-1e6*i(vout3)/half_ua - 1)
let vin_mv = 1000*v(in)
echo "info half_ua $&half_ua vin_mv $&vin_mv errors $&error0 $&error1 $&error2 $&error3"

* worst output by magnitude, printed with its sign
let worst = error0
if abs(error1) > abs(worst)
  let worst = error1
end
if abs(error2) > abs(worst)
  let worst = error2
end
if abs(error3) > abs(worst)
  let worst = error3
end

* the diode must carry the forced current
if half_ua < 25 or half_ua > 26
  echo "ratio_error_pct = nan"
else
  echo "ratio_error_pct = $&worst"
end
.endc
.end
