* tatrom read: sixteen words under supply ripple at the 25 MHz read cycle
.param ripple_pp=0.1 sae_count=2 ft=0
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/rom_array.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/tatrom.spice
.include $ROOT/build/spice/read_stimulus.spice

* the reads under ripple at sense enable 10 ns and later begin in power-down with
* the clock running; the shift is whole clocks, and the ripple's delay moves with
* it modulo its period, so the ripple keeps its phase against the reads
.param pd_start={(ripple_pp > 0) * (sae_count >= 2)}

* standby with the clock running is judged at tt alone, so only the tt read holds
* a window for it and the others release PD a few clocks after reset. The deck sees
* no corner name, but among the locked corners only tt centres the ripple on 1.8 V.
* Set standby_window to 0 or 1 to override
.param standby_window={abs(vdd + ripple_dc - 1.8) < 1m}
.param window={pd_start*standby_window}
.param shift={pd_start*(standby_window ? window_shift : short_shift)}
.param pd_fall={pd_start*(standby_window ? window_pd_fall : short_pd_fall)}
.param ripple_period={1/13e6}
.param ripple_delay={ripple_base + shift - ripple_period*floor((ripple_base + shift)/ripple_period)}
.param t_stop={t_stop_awake + shift}
.csparam vdd_dc={vdd+ripple_dc}
.csparam sae_count={sae_count}
.csparam ft={ft}
.csparam t_stop={t_stop}
.csparam pd_start={pd_start}
.csparam standby_window={window}
.csparam shift={shift}
.csparam ripple_delay={ripple_delay}
.csparam standby_from={window*standby_from}
.csparam standby_to={window*standby_to}
.csparam pd_fall={pd_fall}

* the whole circuit has some 2,000 transistors: KLU and gear halve the time at sf,
* and bypass takes a fifth off the rest
.options klu method=gear bypass=1

* supply, square ripple at 13 MHz with 1 ns edges
Vsup vsup 0 pulse({vdd+ripple_dc-ripple_pp/2} {vdd+ripple_dc+ripple_pp/2} {ripple_delay} 1n 1n 37.4615n {ripple_period})
Rsup vsup vdd 0.5

* clamp reference
Vclamp vclamp_src 0 0.3
Rclamp vclamp_src vclamp 1k

* bias current from a kit NMOS mirror, which drops into triode when the bias
* cell opens its path in power-down; an ideal source would force the pin
Iref 0 nref 10u
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flow-through strap
Vft ft_src 0 {vdd*ft}
Rft ft_src ft 50

* 200 MHz clock
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 2.3n 5n)
Rclk clk_src clk 50

* sense enable delay, one bit a pin
Vdly0 dly0_src 0 {vdd*(sae_count - 2*floor(sae_count/2))}
Rdly0 dly0_src sae_dly0 50
Vdly1 dly1_src 0 {vdd*(floor(sae_count/2) - 2*floor(sae_count/4))}
Rdly1 dly1_src sae_dly1 50
Vdly2 dly2_src 0 {vdd*(floor(sae_count/4) - 2*floor(sae_count/8))}
Rdly2 dly2_src sae_dly2 50

XDUT clk rst_n read addr0 addr1 addr2 addr3 addr4 addr5 sae_dly0 sae_dly1 sae_dly2 pd ft vclamp ibias
+ dout0 dout1 dout2 dout3 vdd 0 tatrom

* each output into a kit inverter and 10 fF
XL0 dout0 0 0 vdd vdd nl0 sky130_fd_sc_hd__inv_1
XL1 dout1 0 0 vdd vdd nl1 sky130_fd_sc_hd__inv_1
XL2 dout2 0 0 vdd vdd nl2 sky130_fd_sc_hd__inv_1
XL3 dout3 0 0 vdd vdd nl3 sky130_fd_sc_hd__inv_1
CL0 dout0 0 10f
CL1 dout1 0 10f
CL2 dout2 0 10f
CL3 dout3 0 10f

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) i(vsup) v(vclamp) v(pd) v(read) v(xdut.wake)
.save v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.sae) v(xdut.idle)
.save v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
.save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)

.control
tran 0.5n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata read_waves.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) i(vsup) v(vclamp) v(pd) v(read) v(xdut.wake) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.sae) v(xdut.idle) v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
echo "vdd_dc $&vdd_dc" > read_meta.txt
echo "sae_count $&sae_count" >> read_meta.txt
echo "reads $&reads" >> read_meta.txt
echo "ft $&ft" >> read_meta.txt
echo "pd_start $&pd_start" >> read_meta.txt
echo "standby_window $&standby_window" >> read_meta.txt
echo "shift $&shift" >> read_meta.txt
echo "ripple_delay $&ripple_delay" >> read_meta.txt
echo "standby_from $&standby_from" >> read_meta.txt
echo "standby_to $&standby_to" >> read_meta.txt
echo "pd_fall $&pd_fall" >> read_meta.txt
echo "wake_clocks $&wake_clocks" >> read_meta.txt
.endc
.end
