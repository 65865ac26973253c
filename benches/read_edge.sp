* tatrom read: one 100 mV supply step through the window of a read of 0xF after 0x0, and back through a read of 0x0 after 0xF
.param ripple_pp=0.1 sae_count=2 edge_ns=0 edge_sign=1
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/rom_array.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/tatrom.spice
.include $ROOT/build/spice/edge_stimulus.spice
.param pd_start=0 shift=0 t_stop={t_stop_awake}
.csparam t_stop={t_stop}
.csparam ripple_base={ripple_base}
.param supply_before={vdd+ripple_dc-edge_sign*ripple_pp/2} supply_after={vdd+ripple_dc+edge_sign*ripple_pp/2}
.param first_edge={(read1_ns+edge_ns-0.5)*1e-9} second_edge={(read2_ns+edge_ns-0.5)*1e-9}
.csparam vdd_dc={vdd+ripple_dc}
.csparam sae_count={sae_count}

.options klu method=gear bypass=1

* supply, one step with a 1 ns edge centred edge_ns after rise 0 of reads 1 and 2
Vsup vsup 0 pwl(0 {supply_before} {first_edge} {supply_before} {first_edge+1e-9} {supply_after}
+ {second_edge} {supply_after} {second_edge+1e-9} {supply_before})
Rsup vsup vdd 0.5

* bias and clamp references
Vclamp vclamp_src 0 0.3
Rclamp vclamp_src vclamp 1k
Ibias ibias 0 10u
Rbias ibias 0 1Meg

* awake throughout, registered output
Vft ft_src 0 0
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

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) i(vsup) v(vclamp)
.save v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.sae) v(xdut.idle)
.save v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
.save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)

.control
tran 0.5n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata read_waves.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) i(vsup) v(vclamp) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.sae) v(xdut.idle) v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
echo "vdd_dc $&vdd_dc" > read_meta.txt
echo "sae_count $&sae_count" >> read_meta.txt
echo "reads $&reads" >> read_meta.txt
echo "ft 0" >> read_meta.txt
echo "pd_start 0" >> read_meta.txt
echo "shift 0" >> read_meta.txt
echo "ripple_delay $&ripple_base" >> read_meta.txt
echo "standby_from 0" >> read_meta.txt
echo "standby_to 0" >> read_meta.txt
echo "pd_fall 0" >> read_meta.txt
.endc
.end
