* sense offset test
.param vdd=1.8 gate_fraction=1

* supply and bias pins
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
ibias ibias 0 10u
rbias ibias 0 1meg
vclamp clamp 0 0.3
rclamp clamp vclamp 1k
xbias ibias 0 0 vbp vclamp vdd 0 bias

* read timing at k = 2 with rise 0 at 1 ns
vsel0 sel0_drive 0 pulse(0 {vdd} 1n 0.2n 0.2n 20n 40n)
rsel0 sel0_drive sel0 50
vsel1 sel1_drive 0 pulse({vdd} 0 1n 0.2n 0.2n 20n 40n)
rsel1 sel1_drive sel1 50
vidle idle_drive 0 pulse({vdd} 0 2n 0.2n 0.2n 11.3n 40n)
ridle idle_drive idle 50
vlrst lrst_drive 0 pulse({vdd} 0 8.5n 0.2n 0.2n 7.3n 40n)
rlrst lrst_drive lrst 50
vsae sae_drive 0 pulse(0 {vdd} 11n 0.2n 0.2n 4.8n 40n)
rsae sae_drive sae 50
vclk clk_drive 0 pulse(0 {vdd} 13.5n 0.2n 0.2n 2.3n 40n)
rclk clk_drive clk 50

* data wordline, bisected level behind a driver-like resistance
vwl wl_drive 0 pulse(0 {gate_fraction*vdd} 2n 0.2n 0.2n 11.3n 40n)
rwl wl_drive wl 2k
Cwwl wl 0 25f

* data bitline with 15 off cells
* vcell is an ammeter at the cell source and carries no signal.
xcell bl0 wl cell_source 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
vcell cell_source 0 0
xoff1 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff2 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff3 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff4 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff5 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff6 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff7 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff8 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff9 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff10 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff11 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff12 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff13 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff14 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xoff15 bl0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
Cwbl0 bl0 0 1.5f

* previously selected bitline, all cells off
xprev1 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev2 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev3 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev4 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev5 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev6 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev7 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev8 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev9 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev10 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev11 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev12 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev13 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev14 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev15 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xprev16 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
Cwbl1 bl1 0 1.5f

* data path
xmux bl0 bl1 0 0 sel0 sel1 0 0 x 0 colmux4
Cwx x 0 3f
xconveyor x x sn vclamp vbp idle vdd 0 conveyor
Cwsn sn 0 5f
xlatch sn sae lrst q vdd 0 latch
Cwq q 0 5f
xflop clk q 0 0 vdd vdd dout sky130_fd_sc_hd__dfxtp_1

* reference column, one cell always on
xref rbl vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff1 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff2 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff3 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff4 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff5 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff6 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff7 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff8 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff9 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff10 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff11 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff12 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff13 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff14 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xroff15 rbl 0 0 0 sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
Cwrbl rbl 0 1.5f

* reference path
* the reference conveyor is never idled because its cell is always on
xrmux rbl 0 0 0 vdd 0 0 0 rx 0 colmux4
Cwrx rx 0 3f
xrconveyor rx rx rz vclamp vbp 0 vdd 0 conveyor
Cwrz rz 0 5f
xrefmirror rz sn sn1 sn2 sn3 vdd 0 refmirror

* the other three outputs, each read as a 0
xdummy1 sn1 sae lrst q1 vdd 0 latch
xdummy2 sn2 sae lrst q2 vdd 0 latch
xdummy3 sn3 sae lrst q3 vdd 0 latch
Cwsn1 sn1 0 5f
Cwsn2 sn2 0 5f
Cwsn3 sn3 0 5f

* newly selected bitline starts discharged
.ic v(bl0)=0
.options noinit

.control
set num_threads=1
save v(q) v(vdd) i(vcell)

* cell fully on
alterparam gate_fraction = 1
reset
tran 20p 14n
meas tran supply find v(vdd) at=1n > /dev/null
meas tran current avg i(vcell) from=8.1n to=8.4n > /dev/null
meas tran level find v(q) at=13.5n > /dev/null
let i_on = current
let q_on = level gt supply/2
set i_on = "$&i_on"
set q_on = "$&q_on"

* cell off
alterparam gate_fraction = 0
reset
tran 20p 14n
meas tran supply find v(vdd) at=1n > /dev/null
meas tran current avg i(vcell) from=8.1n to=8.4n > /dev/null
meas tran level find v(q) at=13.5n > /dev/null
let q_off = level gt supply/2
set i_low = "$&current"
set q_off = "$&q_off"

if ($q_on = 0) | ($q_off = 1)
  echo "error: the latch does not trip between cell off and cell on"
  quit 1
end

* bisection on the wordline level
set low = 0
set high = 1
set i_high = $i_on
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam gate_fraction = $middle
  reset
  tran 20p 14n
  meas tran supply find v(vdd) at=1n > /dev/null
  meas tran current avg i(vcell) from=8.1n to=8.4n > /dev/null
  meas tran level find v(q) at=13.5n > /dev/null
  if level gt supply/2
    set high = $middle
    set i_high = "$&current"
  else
    set low = $middle
    set i_low = "$&current"
  end
end

let i_trip = ($i_high + $i_low)/2
let offset_ratio = (i_trip - $i_on/2)/$i_on
let i_on_ua = $i_on*1e6
let i_trip_ua = i_trip*1e6
echo "i_on_ua = $&i_on_ua"
echo "i_trip_ua = $&i_trip_ua"
echo "offset_ratio = $&offset_ratio"
.endc
.end
