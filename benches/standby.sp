* tatrom standby: power-down with the clock stopped, taken from idle and in a read of 0x0
* the current is under 2 uA some 100 ns after PD, but falls for another microsecond
* while VBP creeps the last millivolts to VDD and the tails leave subthreshold, so
* the figure is the last 0.5 us of 2 us, checked against the 0.5 us before it
.param zero_address=15 settle_us=2 window_us=0.5
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/rom_array.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/tatrom.spice

* the read starts at rise 4 (20.1 ns) with SAE_DLY = 2, LRST falls at fall 5 (27.6 ns)
* and PD rises 2 ns later, while the sense nodes integrate; the clock stops after fall 5.
* at ss LRST falls more than 1 ns after the edge, so PD must not come sooner
.param pd_rise=29.6n
.param t_stop={pd_rise + settle_us*1e-6}
.csparam vdd_dc={vdd}
.csparam pd_rise={pd_rise}
.csparam t_stop={t_stop}
.csparam window={window_us*1e-6}
.csparam zero_address={zero_address}

* no bypass: it holds devices whose voltages barely move at their last evaluation, which
* put the sub-uA leakage 44% high at tt (0.088 against 0.061 uA)
.options klu method=gear

* one clean supply for each copy of the macro
Vidle vdd_idle 0 {vdd}
Vread vdd_read 0 {vdd}

Vclamp vclamp_src 0 0.3
Rclamp vclamp_src vclamp 1k

* bias current from a kit NMOS mirror, which drops into triode when the bias
* cell opens its path in power-down; an ideal source would force the pin
Iref 0 nref 10u
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMidle ibias_idle nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMread ibias_read nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 200 MHz clock, five rising edges and then stopped low
Vclk clk_src 0 pwl(0 0 0.2n {vdd} 2.5n {vdd} 2.7n 0 5n 0 5.2n {vdd} 7.5n {vdd} 7.7n 0
+ 10n 0 10.2n {vdd} 12.5n {vdd} 12.7n 0 15n 0 15.2n {vdd} 17.5n {vdd} 17.7n 0
+ 20n 0 20.2n {vdd} 22.5n {vdd} 22.7n 0 25n 0 25.2n {vdd} 27.5n {vdd} 27.7n 0)
Rclk clk_src clk 50

* logic inputs move 1 ns after a falling edge
Vrst rst_src 0 pwl(0 0 13.5n 0 13.7n {vdd})
Rrst rst_src rst_n 50
Vrd rd_src 0 pwl(0 0 18.5n 0 18.7n {vdd} 23.5n {vdd} 23.7n 0)
Rrd rd_src read_read 50
Vnord nord_src 0 0
Rnord nord_src read_idle 50
Vpd pd_src 0 pwl(0 0 {pd_rise-0.1n} 0 {pd_rise+0.1n} {vdd})
Rpd pd_src pd 50
Vft ft_src 0 0
Rft ft_src ft 50

* address of the word 0x0 and SAE_DLY = 2
Va0 a0_src 0 {vdd*(zero_address - 2*floor(zero_address/2))}
Ra0 a0_src addr0 50
Va1 a1_src 0 {vdd*(floor(zero_address/2) - 2*floor(zero_address/4))}
Ra1 a1_src addr1 50
Va2 a2_src 0 {vdd*(floor(zero_address/4) - 2*floor(zero_address/8))}
Ra2 a2_src addr2 50
Va3 a3_src 0 {vdd*(floor(zero_address/8) - 2*floor(zero_address/16))}
Ra3 a3_src addr3 50
Va4 a4_src 0 {vdd*(floor(zero_address/16) - 2*floor(zero_address/32))}
Ra4 a4_src addr4 50
Va5 a5_src 0 {vdd*(floor(zero_address/32) - 2*floor(zero_address/64))}
Ra5 a5_src addr5 50
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rdly0 low_src sae_dly0 50
Rdly1 high_src sae_dly1 50
Rdly2 low_src sae_dly2 50

XIDLE clk rst_n read_idle addr0 addr1 addr2 addr3 addr4 addr5 sae_dly0 sae_dly1 sae_dly2 pd ft vclamp ibias_idle
+ dout_idle0 dout_idle1 dout_idle2 dout_idle3 vdd_idle 0 tatrom
XREAD clk rst_n read_read addr0 addr1 addr2 addr3 addr4 addr5 sae_dly0 sae_dly1 sae_dly2 pd ft vclamp ibias_read
+ dout_read0 dout_read1 dout_read2 dout_read3 vdd_read 0 tatrom

* each output into a kit inverter and 10 fF, on the supply of its own macro
XLI0 dout_idle0 0 0 vdd_idle vdd_idle nli0 sky130_fd_sc_hd__inv_1
XLI1 dout_idle1 0 0 vdd_idle vdd_idle nli1 sky130_fd_sc_hd__inv_1
XLI2 dout_idle2 0 0 vdd_idle vdd_idle nli2 sky130_fd_sc_hd__inv_1
XLI3 dout_idle3 0 0 vdd_idle vdd_idle nli3 sky130_fd_sc_hd__inv_1
XLR0 dout_read0 0 0 vdd_read vdd_read nlr0 sky130_fd_sc_hd__inv_1
XLR1 dout_read1 0 0 vdd_read vdd_read nlr1 sky130_fd_sc_hd__inv_1
XLR2 dout_read2 0 0 vdd_read vdd_read nlr2 sky130_fd_sc_hd__inv_1
XLR3 dout_read3 0 0 vdd_read vdd_read nlr3 sky130_fd_sc_hd__inv_1
CLI0 dout_idle0 0 10f
CLI1 dout_idle1 0 10f
CLI2 dout_idle2 0 10f
CLI3 dout_idle3 0 10f
CLR0 dout_read0 0 10f
CLR1 dout_read1 0 10f
CLR2 dout_read2 0 10f
CLR3 dout_read3 0 10f

.save i(vidle) i(vread) v(pd) v(xread.lrst) v(xread.sae) v(xread.vbp) v(xidle.vbp)
.save v(xread.sn0) v(xread.sn1) v(xread.sn2) v(xread.sn3) v(xidle.sn0) v(xidle.sn1) v(xidle.sn2) v(xidle.sn3)

.control
tran 1n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata standby_waves.txt i(vidle) i(vread) v(pd) v(xread.lrst) v(xread.sae) v(xread.vbp) v(xidle.vbp) v(xread.sn0) v(xread.sn1) v(xread.sn2) v(xread.sn3) v(xidle.sn0) v(xidle.sn1) v(xidle.sn2) v(xidle.sn3)
echo "vdd_dc $&vdd_dc" > standby_meta.txt
echo "pd_rise $&pd_rise" >> standby_meta.txt
echo "t_stop $&t_stop" >> standby_meta.txt
echo "window $&window" >> standby_meta.txt
echo "zero_address $&zero_address" >> standby_meta.txt
.endc
.end
