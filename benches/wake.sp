* tatrom wake-up: from the power-down state with the clock running, PD falls and VBP and the clamp gates settle
.param settle_us=0.4 average_ns=50
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/rom_array.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/tatrom.spice

* the operating point is taken with PD high, so VBP starts at VDD and each clamp
* gate where leakage holds it; PD falls 1 ns after fall 5, past the reset release
.param pd_fall=28.6n
.param t_stop={pd_fall + settle_us*1e-6}
.csparam vdd_dc={vdd}
.csparam pd_fall={pd_fall}
.csparam t_stop={t_stop}
.csparam average={average_ns*1e-9}

.options klu method=gear

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

Vclamp vclamp_src 0 0.3
Rclamp vclamp_src vclamp 1k

* bias current from a kit NMOS mirror, which drops into triode when the bias
* cell opens its path in power-down; an ideal source would force the pin
Iref 0 nref 10u
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 200 MHz clock
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 2.3n 5n)
Rclk clk_src clk 50

* logic inputs move 1 ns after a falling edge; no read is asked for
Vrst rst_src 0 pwl(0 0 13.5n 0 13.7n {vdd})
Rrst rst_src rst_n 50
Vpd pd_src 0 pwl(0 {vdd} {pd_fall-0.1n} {vdd} {pd_fall+0.1n} 0)
Rpd pd_src pd 50
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rread low_src read 50
Raddr0 low_src addr0 50
Raddr1 low_src addr1 50
Raddr2 low_src addr2 50
Raddr3 low_src addr3 50
Raddr4 low_src addr4 50
Raddr5 low_src addr5 50
Rdly0 low_src sae_dly0 50
Rdly1 high_src sae_dly1 50
Rdly2 low_src sae_dly2 50
Rft low_src ft 50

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

.save v(pd) v(xdut.vbp) v(xdut.xcv0.gc) v(xdut.xcv1.gc) v(xdut.xcv2.gc) v(xdut.xcv3.gc) v(xdut.xcvr.gc) v(xdut.wake) i(vsup)

.control
tran 0.5n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata wake_waves.txt v(pd) v(xdut.vbp) v(xdut.xcv0.gc) v(xdut.xcv1.gc) v(xdut.xcv2.gc) v(xdut.xcv3.gc) v(xdut.xcvr.gc) v(xdut.wake) i(vsup)
echo "vdd_dc $&vdd_dc" > wake_meta.txt
echo "pd_fall $&pd_fall" >> wake_meta.txt
echo "t_stop $&t_stop" >> wake_meta.txt
echo "average $&average" >> wake_meta.txt
.endc
.end
