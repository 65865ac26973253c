* tatrom wake-up: supply ramped from 0 with the macro held in reset, VBP and VCLAMP settling
.param ramp_us=0.1 stop_us=3
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/rom_array.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/tatrom.spice
.csparam stop_time={stop_us*1e-6}
.csparam vdd_final={vdd}

.options klu method=gear

* supply ramp, with the read testbench's series resistance
Vsup vsup 0 pwl(0 0 {ramp_us*1e-6} {vdd})
Rsup vsup vdd 0.5

* bias and clamp references, on from the start
Vclamp vclamp_src 0 0.3
Rclamp vclamp_src vclamp 1k
Ibias ibias 0 10u
Rbias ibias 0 1Meg

* clock stopped, reset held, every logic input low
Vlow low_src 0 0
Rclk low_src clk 50
Rrst low_src rst_n 50
Rread low_src read 50
Raddr0 low_src addr0 50
Raddr1 low_src addr1 50
Raddr2 low_src addr2 50
Raddr3 low_src addr3 50
Raddr4 low_src addr4 50
Raddr5 low_src addr5 50
Rdly0 low_src sae_dly0 50
Rdly1 low_src sae_dly1 50
Rdly2 low_src sae_dly2 50
Rpd low_src pd 50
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

.save v(vdd) v(vclamp) v(xdut.vbp) v(ibias) i(vsup)

.control
tran 2n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata wakeup_waves.txt v(vdd) v(xdut.vbp) v(vclamp) v(ibias) i(vsup)
echo "vdd_final $&vdd_final" > wakeup_meta.txt
.endc
.end
