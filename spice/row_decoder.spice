* row decoder: two 2-to-4 static predecoders, 16 wl_driver units and a replica wordline for IDLE

.subckt rd_inv A Y VDD VSS wn=0.42 wp=0.84 lp=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 l={lp} w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_inv

* series pull-down twice the inverter's width for an equal fall
.subckt rd_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_nand2

.subckt rd_nor2 A B Y VDD VSS wn=0.84 wp=3.36
XMPA N1 A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B N1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_nor2

* one predecoded line: and of two literals, driving four wl_driver inputs and the line's wire
.subckt rd_and2 A B Y VDD VSS
XN A B YB VDD VSS rd_nand2
XI YB Y VDD VSS rd_inv wn=0.84 wp=1.68
Cw YB VSS 0.5f
.ends rd_and2

.subckt rd_predecode A0 A1 P0 P1 P2 P3 VDD VSS
XI0 A0 A0B VDD VSS rd_inv
XI1 A1 A1B VDD VSS rd_inv
XP0 A0B A1B P0 VDD VSS rd_and2
XP1 A0 A1B P1 VDD VSS rd_and2
XP2 A0B A1 P2 VDD VSS rd_and2
XP3 A0 A1 P3 VDD VSS rd_and2
Cw0 A0B VSS 2f
Cw1 A1B VSS 2f
.ends rd_predecode

* the replica line copies a wordline's poly segments and gate load, so that IDLE falls
* when the far end of a real wordline rises at every corner
.subckt rd_replica_line WL FAR VSS
R0 WL r0 73.6
C0 r0 VSS 0.06f
X0 VSS r0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R1 r0 r1 73.6
C1 r1 VSS 0.06f
X1 VSS r1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R2 r1 r2 73.6
C2 r2 VSS 0.06f
X2 VSS r2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R3 r2 r3 73.6
C3 r3 VSS 0.06f
X3 VSS r3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R4 r3 r4 73.6
C4 r4 VSS 0.06f
X4 VSS r4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R5 r4 r5 73.6
C5 r5 VSS 0.06f
X5 VSS r5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R6 r5 r6 73.6
C6 r6 VSS 0.06f
X6 VSS r6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R7 r6 r7 73.6
C7 r7 VSS 0.06f
X7 VSS r7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R8 r7 r8 73.6
C8 r8 VSS 0.06f
X8 VSS r8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R9 r8 r9 73.6
C9 r9 VSS 0.06f
X9 VSS r9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R10 r9 r10 73.6
C10 r10 VSS 0.06f
X10 VSS r10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R11 r10 r11 73.6
C11 r11 VSS 0.06f
X11 VSS r11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R12 r11 r12 73.6
C12 r12 VSS 0.06f
X12 VSS r12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R13 r12 r13 73.6
C13 r13 VSS 0.06f
X13 VSS r13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R14 r13 r14 73.6
C14 r14 VSS 0.06f
X14 VSS r14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R15 r14 FAR 73.6
C15 FAR VSS 0.06f
X15 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rd_replica_line

.subckt row_decoder ROW0 ROW1 ROW2 ROW3 WLEN PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 IDLE RWL VDD VSS
* power-down gate on WLEN, ahead of the 17 drivers
* Pull-ups that are off in power-down are long, for low leakage.
XPDB PD PD_B VDD VSS rd_inv lp=0.5

* Both stages are skewed for WLEN's rise, so that the far end of a wordline rises no
* later than with the 17 drivers on the sequencer's buf_4 directly, at ss and fs. The
* fall is 0.15 to 0.3 ns slower.
* wide series pull-down, one gate of 8 um on the sequencer's WLEN
XGATE WLEN PD_B WLEN_N VDD VSS rd_nand2 wn=6.3 wp=1.68
* 12.6 um pull-up into the 17 NAND3 inputs and the wire, about 50 fF
XGBUF WLEN_N WLEN_G VDD VSS rd_inv wn=2.52 wp=12.6

* reference wordline, low only in power-down; one cell gate
XRWL PD RWL VDD VSS rd_inv lp=0.5

XLO ROW0 ROW1 PA0 PA1 PA2 PA3 VDD VSS rd_predecode
XHI ROW2 ROW3 PB0 PB1 PB2 PB3 VDD VSS rd_predecode

* row r = 4 * high + low
XW0 PA0 PB0 WLEN_G WL0 VDD VSS wl_driver
XW1 PA1 PB0 WLEN_G WL1 VDD VSS wl_driver
XW2 PA2 PB0 WLEN_G WL2 VDD VSS wl_driver
XW3 PA3 PB0 WLEN_G WL3 VDD VSS wl_driver
XW4 PA0 PB1 WLEN_G WL4 VDD VSS wl_driver
XW5 PA1 PB1 WLEN_G WL5 VDD VSS wl_driver
XW6 PA2 PB1 WLEN_G WL6 VDD VSS wl_driver
XW7 PA3 PB1 WLEN_G WL7 VDD VSS wl_driver
XW8 PA0 PB2 WLEN_G WL8 VDD VSS wl_driver
XW9 PA1 PB2 WLEN_G WL9 VDD VSS wl_driver
XW10 PA2 PB2 WLEN_G WL10 VDD VSS wl_driver
XW11 PA3 PB2 WLEN_G WL11 VDD VSS wl_driver
XW12 PA0 PB3 WLEN_G WL12 VDD VSS wl_driver
XW13 PA1 PB3 WLEN_G WL13 VDD VSS wl_driver
XW14 PA2 PB3 WLEN_G WL14 VDD VSS wl_driver
XW15 PA3 PB3 WLEN_G WL15 VDD VSS wl_driver

* replica row, always selected while WLEN is high
XWR VDD VDD WLEN_G WLR VDD VSS wl_driver
XLR WLR WLRFAR VSS rd_replica_line
* IDLE held low in power-down. It falls like a 0.84/1.68 inverter's output: the
* pull-downs are wider for the second drain, the series pull-ups doubled, and WLRFAR
* switches the pull-up nearest the output.
XIDLE PD WLRFAR IDLE VDD VSS rd_nor2 wn=1.26 wp=3.36

* predecoded lines run the height of the 16 drivers, WLEN as well with its 17 loads
CwPA0 PA0 VSS 4f
CwPA1 PA1 VSS 4f
CwPA2 PA2 VSS 4f
CwPA3 PA3 VSS 4f
CwPB0 PB0 VSS 4f
CwPB1 PB1 VSS 4f
CwPB2 PB2 VSS 4f
CwPB3 PB3 VSS 4f
CwWLEN WLEN_G VSS 8f
CwPD_B PD_B VSS 1f
CwRWL RWL VSS 2f
CwIDLE IDLE VSS 2f
.ends row_decoder
