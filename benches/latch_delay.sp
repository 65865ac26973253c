* latch sense enable to output delay
.param vdd=1.8 i_net=10u

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* net sense current, standing in for the conveyor output and the reference sink
isn 0 sn dc {i_net}
rsn sn 0 1meg
* conveyor and mirror drains with the wire between, about 35 fF on SN in all
Csn sn 0 20f

* read timing, LRST falls 2.5 ns before SAE rises
vlrst lrst_drive 0 pulse({vdd} 0 3n 0.2n 0.2n 10n 40n)
rlrst lrst_drive lrst 50
vsae sae_drive 0 pulse(0 {vdd} 5.5n 0.2n 0.2n 10n 40n)
rsae sae_drive sae 50

xlatch sn sae lrst q vdd 0 latch

* output wire and the DOUT flop's data input, its clock held low
Cwq q 0 5f
xflop 0 q 0 0 vdd vdd dout sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(q) v(sae) v(sn) v(vdd)

* decision to 1, Q rises
alterparam i_net = 10u
reset
tran 5p 9n
meas tran supply find v(vdd) at=1n
meas tran sae_half when v(sae)=supply/2 rise=1
meas tran q_peak max v(q) from=5.5n to=9n
meas tran q_end find v(q) at=9n
let delay_one = -1
if (q_peak gt 0.9*supply) & (q_end gt 0.9*supply)
  meas tran q_full when v(q)=0.9*supply rise=1
  let delay_one = (q_full - sae_half)*1e9
end
set delay_one = "$&delay_one"

* decision to 0, Q stays low or returns low after a glitch
alterparam i_net = -10u
reset
tran 5p 9n
meas tran supply find v(vdd) at=1n
meas tran sae_half when v(sae)=supply/2 rise=1
meas tran q_peak max v(q) from=5.5n to=9n
meas tran q_end find v(q) at=9n
let delay_zero = -1
if q_end lt 0.1*supply
  let delay_zero = 0
  if q_peak gt 0.1*supply
    meas tran q_full when v(q)=0.1*supply fall=last
    let delay_zero = (q_full - sae_half)*1e9
  end
end
let q_glitch = q_peak
set delay_zero = "$&delay_zero"

if ($delay_one < 0) | ($delay_zero < 0)
  echo "sae_to_q_ns = nan"
else
  if $delay_one > $delay_zero
    echo "sae_to_q_ns = $delay_one"
  else
    echo "sae_to_q_ns = $delay_zero"
  end
end
if $delay_one < 0
  echo "delay_one_ns = nan"
else
  echo "delay_one_ns = $delay_one"
end
if $delay_zero < 0
  echo "delay_zero_ns = nan"
else
  echo "delay_zero_ns = $delay_zero"
end
echo "q_glitch_v = $&q_glitch"
.endc
.end
