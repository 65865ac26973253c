* tatrom wake-up: from the power-down state, PD falls and VBP and the clamp gates settle
.param settle_us=0.4 average_ns=50
.include $ROOT/build/spice/rom_array.spice
.include $ROOT/spice/tatrom.spice

* The sequencer and the row decoder are replaced by the stand-ins below, which drive
* their outputs as the real blocks do in power-down and after PD's fall with no read.
* The top level is included unchanged, so every block, load and wire load is the macro's.
* The 200 MHz clock of the sequencer set nearly every time point of the whole macro.

* clock plan of the whole-macro deck: PD falls 1 ns after fall 5, the synchroniser
* takes the fall at rise 7, and WAKE falls at the rise wake_clocks later
.param clock=5n edge=0.2n
.param pd_fall=28.6n sync_rise=35.1n wake_clocks=40
.param wake_fall={sync_rise + wake_clocks*clock}
.param t_stop={pd_fall + settle_us*1e-6}
.csparam vdd_dc={vdd}
.csparam pd_fall={pd_fall}
.csparam t_stop={t_stop}
.csparam average={average_ns*1e-9}

.options klu method=gear bypass=1

* sequencer outputs
* In power-down LRST is low and SAE high (PD acts on the driver cells), WAKE is high
* and the read state is reset. The gates on PD switch one edge after PD's own.
.subckt sequencer CLK RST_N READ ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 SAE_DLY0 SAE_DLY1 SAE_DLY2 PD FT Q0 Q1 Q2 Q3
+ ROW0 ROW1 ROW2 ROW3 CSEL0 CSEL1 CSEL2 CSEL3 WLEN SAE LRST WAKE DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
Vlow low VSS 0
Vhigh high VSS {vdd}
Vsae sae_src VSS pwl(0 {vdd} {pd_fall+edge/2} {vdd} {pd_fall+1.5*edge} 0)
Vlrst lrst_src VSS pwl(0 0 {pd_fall+edge/2} 0 {pd_fall+1.5*edge} {vdd})
Vwake wake_src VSS pwl(0 {vdd} {wake_fall-edge/2} {vdd} {wake_fall+edge/2} 0)
Rsae sae_src SAE 50
Rlrst lrst_src LRST 50
Rwake wake_src WAKE 50

* column 0 selected, as after reset
Rcsel0 high CSEL0 50
Rcsel1 low CSEL1 50
Rcsel2 low CSEL2 50
Rcsel3 low CSEL3 50

Rrow0 low ROW0 50
Rrow1 low ROW1 50
Rrow2 low ROW2 50
Rrow3 low ROW3 50
Rwlen low WLEN 50
Rdout0 low DOUT0 50
Rdout1 low DOUT1 50
Rdout2 low DOUT2 50
Rdout3 low DOUT3 50
.ends sequencer

* row decoder outputs
* Every wordline is low with WLEN low. RWL and IDLE are low in power-down and follow
* PD's fall through one gate each.
.subckt row_decoder ROW0 ROW1 ROW2 ROW3 WLEN PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 IDLE RWL VDD VSS
Vlow low VSS 0
Vawake awake_src VSS pwl(0 0 {pd_fall+edge/2} 0 {pd_fall+1.5*edge} {vdd})
Ridle awake_src IDLE 50
Rrwl awake_src RWL 50

Rwl0 low WL0 50
Rwl1 low WL1 50
Rwl2 low WL2 50
Rwl3 low WL3 50
Rwl4 low WL4 50
Rwl5 low WL5 50
Rwl6 low WL6 50
Rwl7 low WL7 50
Rwl8 low WL8 50
Rwl9 low WL9 50
Rwl10 low WL10 50
Rwl11 low WL11 50
Rwl12 low WL12 50
Rwl13 low WL13 50
Rwl14 low WL14 50
Rwl15 low WL15 50
.ends row_decoder

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

Vclamp vclamp_src 0 0.3
Rclamp vclamp_src vclamp 1k

* bias current from a kit NMOS mirror, which drops into triode when the bias
* cell opens its path in power-down; an ideal source would force the pin
Iref 0 nref 10u
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the operating point is taken with PD high, so VBP starts at VDD and each clamp
* gate where leakage holds it
Vpd pd_src 0 pwl(0 {vdd} {pd_fall-edge/2} {vdd} {pd_fall+edge/2} 0)
Rpd pd_src pd 50

* clock and logic inputs go only to the stand-ins, which ignore them
XDUT 0 0 0 0 0 0 0 0 0 0 0 0 pd 0 vclamp ibias dout0 dout1 dout2 dout3 vdd 0 tatrom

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
