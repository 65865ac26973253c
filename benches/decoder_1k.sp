* 1-kbit row decoder: every address in turn, on the array's wordlines
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/row_decoder_1k.spice
.include $ROOT/build/spice/rom_array_1k.spice

* addresses=N runs the first N alone
.param period=6.5n wlen_high=4n edge=0.15n t0=1n addresses=64
.csparam addresses={addresses}
.csparam period={period}
.csparam t0={t0}
.options klu bypass=1

vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vss vss 0 0
vpd pd 0 0

* ROW counts up on each rise of WLEN, which then stays high for 4 ns; the next
* rise comes 2.5 ns after the fall, as between two reads at 200 MHz. The
* sequencer launches ROW and WLEN on the same edge.
vwlen wlen_source 0 pulse(0 {vdd} {t0} {edge} {edge} {wlen_high} {period})
rwlen wlen_source wlen 200
vrow0 row0_source 0 pulse(0 {vdd} {t0+period} {edge} {edge} {period-edge} {2*period})
vrow1 row1_source 0 pulse(0 {vdd} {t0+2*period} {edge} {edge} {2*period-edge} {4*period})
vrow2 row2_source 0 pulse(0 {vdd} {t0+4*period} {edge} {edge} {4*period-edge} {8*period})
vrow3 row3_source 0 pulse(0 {vdd} {t0+8*period} {edge} {edge} {8*period-edge} {16*period})
vrow4 row4_source 0 pulse(0 {vdd} {t0+16*period} {edge} {edge} {16*period-edge} {32*period})
vrow5 row5_source 0 pulse(0 {vdd} {t0+32*period} {edge} {edge} {32*period-edge} {64*period})
rrow0 row0_source row0 500
rrow1 row1_source row1 500
rrow2 row2_source row2 500
rrow3 row3_source row3 500
rrow4 row4_source row4 500
rrow5 row5_source row5 500

xdecoder row0 row1 row2 row3 row4 row5 wlen pd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30
+ wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49
+ wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 idle rwl vdd vss
+ row_decoder_1k
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19
+ wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38
+ wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57
+ wl58 wl59 wl60 wl61 wl62 wl63 rwl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14
+ bl15 rbl vdd vss rom_array_1k

* bitlines at the clamp voltage, as during a read
vbl bl 0 0.3
vbl0 bl0 bl 0
vbl1 bl1 bl 0
vbl2 bl2 bl 0
vbl3 bl3 bl 0
vbl4 bl4 bl 0
vbl5 bl5 bl 0
vbl6 bl6 bl 0
vbl7 bl7 bl 0
vbl8 bl8 bl 0
vbl9 bl9 bl 0
vbl10 bl10 bl 0
vbl11 bl11 bl 0
vbl12 bl12 bl 0
vbl13 bl13 bl 0
vbl14 bl14 bl 0
vbl15 bl15 bl 0
vrbl rbl bl 0

.control
set num_threads=1
set far = _15
save v(wlen) v(vdd)
let r = 0
while r < addresses
  set row = $&r
  save wl$row xarray.wl$row$far
  let r = r + 1
end
let t_stop = addresses*period + t0
* a largest step of 1 ns, not the print step's 0.1 ns, halves the time points;
* the edges still set their own steps
tran 0.1n $&t_stop 0 1n

meas tran supply find v(vdd) at=0.5n > /dev/null
let half = supply/2

* an address is wrong when its own wordline's far end stays below half the
* supply, or when any other wordline's near end reaches it
let flagged = 0*time
let deselected = 0*time
let r = 0
while r < addresses
  set row = $&r
  let start = t0 + r*period
  let outside = v(wl$row)*(1 - (time ge start)*(time lt start + period))
  let flagged = flagged + (outside ge half)
  let deselected = (deselected + outside + abs(deselected - outside))/2
  let r = r + 1
end

let wrong = 0
let worst = 0
let address = 0
while address < addresses
  set row = $&address
  let start = t0 + address*period
  let stop = start + period
  let inside = (time ge start)*(time lt stop)
  let wlen_rise = address + 1
  meas tran own max v(xarray.wl$row$far) from=$&start to=$&stop > /dev/null
  let bad = (own lt half) + (vecmax(flagged*inside) gt 0)
  if own ge half
    meas tran delay trig v(wlen) val=$&half rise=$&wlen_rise targ v(xarray.wl$row$far) val=$&half rise=1 > /dev/null
    if delay gt worst
      let worst = delay
    end
  end
  if bad gt 0
    echo "address $row wrong"
    let wrong = wrong + 1
  end
  let address = address + 1
end

let wordline_delay_ns = 1e9*worst
let deselected_peak_mv = 1e3*vecmax(deselected)
echo "wrong_rows = $&wrong"
echo "wordline_delay_ns = $&wordline_delay_ns"
echo "deselected_peak_mv = $&deselected_peak_mv"
.endc
.end
