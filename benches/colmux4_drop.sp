* colmux4 drop across one on switch at the cell current

* supplies and the clamped side
vss vss 0 0
vx x 0 0.3

* select lines through the driver's impedance, SEL0 on
vsel_high high_source 0 {vdd}
vsel_low low_source 0 0
rsel0 high_source sel0 50
rsel1 low_source sel1 50
rsel2 low_source sel2 50
rsel3 low_source sel3 50

* the selected cell pulls 60 uA, the off bitlines sit at the clamp level
icell bl0 0 60u
vbl1 bl1 0 0.3
vbl2 bl2 0 0.3
vbl3 bl3 0 0.3

xmux bl0 bl1 bl2 bl3 sel0 sel1 sel2 sel3 x vss colmux4

.control
set num_threads=1
op
let drop_mv = 1000*(v(x) - v(bl0))
let switch_ua = -1e6*i(vx)
let off_na = 1e9*(i(vbl1) + i(vbl2) + i(vbl3))
echo "info switch_ua $&switch_ua off_na $&off_na sel0 $&v(sel0)"

* the forced current must reach X, or the drop means nothing
if abs(switch_ua - 60) > 1
  echo "drop_mv = nan"
else
  echo "drop_mv = $&drop_mv"
end
.endc
.end
