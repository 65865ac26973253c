* row decoder of the 1-kbit macro: two 3-to-8 static predecoders, 64 wl_driver units and the replica wordline
* rd_inv, rd_nand2, rd_nor2 and rd_replica_line come from the 256-bit decoder, so decks include both files

* three series pull-downs, three times the inverter's width; pull-ups twice its own
* width, for a fast deselect
.subckt rd_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC N2 C VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rd_nand3

* one predecoded line: eight wl_driver inputs (about 11 um of gate) and 47 um of wire,
* about 35 fF. The inverter is skewed for the fall, the deselect that must beat WLEN.
.subckt rd_and3 A B C Y VDD VSS
XN A B C YB VDD VSS rd_nand3
XI YB Y VDD VSS rd_inv wn=2.1 wp=2.52
Cw YB VSS 0.5f
.ends rd_and3

.subckt rd_predecode3 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS
* a ROW input carries its inverter and four NAND3 inputs, 10.9 um of gate
XI0 A0 A0B VDD VSS rd_inv wn=0.84 wp=1.68
XI1 A1 A1B VDD VSS rd_inv wn=0.84 wp=1.68
XI2 A2 A2B VDD VSS rd_inv wn=0.84 wp=1.68
XP0 A0B A1B A2B P0 VDD VSS rd_and3
XP1 A0 A1B A2B P1 VDD VSS rd_and3
XP2 A0B A1 A2B P2 VDD VSS rd_and3
XP3 A0 A1 A2B P3 VDD VSS rd_and3
XP4 A0B A1B A2 P4 VDD VSS rd_and3
XP5 A0 A1B A2 P5 VDD VSS rd_and3
XP6 A0B A1 A2 P6 VDD VSS rd_and3
XP7 A0 A1 A2 P7 VDD VSS rd_and3
Cw0 A0B VSS 4f
Cw1 A1B VSS 4f
Cw2 A2B VSS 4f
.ends rd_predecode3

.subckt row_decoder_1k ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 WLEN PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47 WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63 IDLE RWL VDD VSS
* power-down gate on WLEN, as at 256 bits
* Pull-ups that are off in power-down are long, for low leakage.
XPDB PD PD_B VDD VSS rd_inv lp=0.5

* The sequencer's port sees the 256-bit decoder's gate, 8 um with its wide series
* pull-down. Three inverters follow it into 65 NAND3 inputs and the wire, about 200 fF.
* The first is small on purpose: the sequencer launches ROW with WLEN, so WLEN_G must
* rise only after the old row's predecoded lines have fallen.
XGATE WLEN PD_B WLEN_N VDD VSS rd_nand2 wn=6.3 wp=1.68
XGBUF1 WLEN_N WLEN_P VDD VSS rd_inv wn=1.26 wp=1.26
XGBUF2 WLEN_P WLEN_Q VDD VSS rd_inv wn=8.4 wp=6.3
XGBUF3 WLEN_Q WLEN_G VDD VSS rd_inv wn=7.56 wp=37.8

* reference wordline, low only in power-down; one cell gate
XRWL PD RWL VDD VSS rd_inv lp=0.5

XLO ROW0 ROW1 ROW2 PA0 PA1 PA2 PA3 PA4 PA5 PA6 PA7 VDD VSS rd_predecode3
XHI ROW3 ROW4 ROW5 PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 VDD VSS rd_predecode3

* row r = 8 * high + low
XW0 PA0 PB0 WLEN_G WL0 VDD VSS wl_driver
XW1 PA1 PB0 WLEN_G WL1 VDD VSS wl_driver
XW2 PA2 PB0 WLEN_G WL2 VDD VSS wl_driver
XW3 PA3 PB0 WLEN_G WL3 VDD VSS wl_driver
XW4 PA4 PB0 WLEN_G WL4 VDD VSS wl_driver
XW5 PA5 PB0 WLEN_G WL5 VDD VSS wl_driver
XW6 PA6 PB0 WLEN_G WL6 VDD VSS wl_driver
XW7 PA7 PB0 WLEN_G WL7 VDD VSS wl_driver
XW8 PA0 PB1 WLEN_G WL8 VDD VSS wl_driver
XW9 PA1 PB1 WLEN_G WL9 VDD VSS wl_driver
XW10 PA2 PB1 WLEN_G WL10 VDD VSS wl_driver
XW11 PA3 PB1 WLEN_G WL11 VDD VSS wl_driver
XW12 PA4 PB1 WLEN_G WL12 VDD VSS wl_driver
XW13 PA5 PB1 WLEN_G WL13 VDD VSS wl_driver
XW14 PA6 PB1 WLEN_G WL14 VDD VSS wl_driver
XW15 PA7 PB1 WLEN_G WL15 VDD VSS wl_driver
XW16 PA0 PB2 WLEN_G WL16 VDD VSS wl_driver
XW17 PA1 PB2 WLEN_G WL17 VDD VSS wl_driver
XW18 PA2 PB2 WLEN_G WL18 VDD VSS wl_driver
XW19 PA3 PB2 WLEN_G WL19 VDD VSS wl_driver
XW20 PA4 PB2 WLEN_G WL20 VDD VSS wl_driver
XW21 PA5 PB2 WLEN_G WL21 VDD VSS wl_driver
XW22 PA6 PB2 WLEN_G WL22 VDD VSS wl_driver
XW23 PA7 PB2 WLEN_G WL23 VDD VSS wl_driver
XW24 PA0 PB3 WLEN_G WL24 VDD VSS wl_driver
XW25 PA1 PB3 WLEN_G WL25 VDD VSS wl_driver
XW26 PA2 PB3 WLEN_G WL26 VDD VSS wl_driver
XW27 PA3 PB3 WLEN_G WL27 VDD VSS wl_driver
XW28 PA4 PB3 WLEN_G WL28 VDD VSS wl_driver
XW29 PA5 PB3 WLEN_G WL29 VDD VSS wl_driver
XW30 PA6 PB3 WLEN_G WL30 VDD VSS wl_driver
XW31 PA7 PB3 WLEN_G WL31 VDD VSS wl_driver
XW32 PA0 PB4 WLEN_G WL32 VDD VSS wl_driver
XW33 PA1 PB4 WLEN_G WL33 VDD VSS wl_driver
XW34 PA2 PB4 WLEN_G WL34 VDD VSS wl_driver
XW35 PA3 PB4 WLEN_G WL35 VDD VSS wl_driver
XW36 PA4 PB4 WLEN_G WL36 VDD VSS wl_driver
XW37 PA5 PB4 WLEN_G WL37 VDD VSS wl_driver
XW38 PA6 PB4 WLEN_G WL38 VDD VSS wl_driver
XW39 PA7 PB4 WLEN_G WL39 VDD VSS wl_driver
XW40 PA0 PB5 WLEN_G WL40 VDD VSS wl_driver
XW41 PA1 PB5 WLEN_G WL41 VDD VSS wl_driver
XW42 PA2 PB5 WLEN_G WL42 VDD VSS wl_driver
XW43 PA3 PB5 WLEN_G WL43 VDD VSS wl_driver
XW44 PA4 PB5 WLEN_G WL44 VDD VSS wl_driver
XW45 PA5 PB5 WLEN_G WL45 VDD VSS wl_driver
XW46 PA6 PB5 WLEN_G WL46 VDD VSS wl_driver
XW47 PA7 PB5 WLEN_G WL47 VDD VSS wl_driver
XW48 PA0 PB6 WLEN_G WL48 VDD VSS wl_driver
XW49 PA1 PB6 WLEN_G WL49 VDD VSS wl_driver
XW50 PA2 PB6 WLEN_G WL50 VDD VSS wl_driver
XW51 PA3 PB6 WLEN_G WL51 VDD VSS wl_driver
XW52 PA4 PB6 WLEN_G WL52 VDD VSS wl_driver
XW53 PA5 PB6 WLEN_G WL53 VDD VSS wl_driver
XW54 PA6 PB6 WLEN_G WL54 VDD VSS wl_driver
XW55 PA7 PB6 WLEN_G WL55 VDD VSS wl_driver
XW56 PA0 PB7 WLEN_G WL56 VDD VSS wl_driver
XW57 PA1 PB7 WLEN_G WL57 VDD VSS wl_driver
XW58 PA2 PB7 WLEN_G WL58 VDD VSS wl_driver
XW59 PA3 PB7 WLEN_G WL59 VDD VSS wl_driver
XW60 PA4 PB7 WLEN_G WL60 VDD VSS wl_driver
XW61 PA5 PB7 WLEN_G WL61 VDD VSS wl_driver
XW62 PA6 PB7 WLEN_G WL62 VDD VSS wl_driver
XW63 PA7 PB7 WLEN_G WL63 VDD VSS wl_driver

* replica row, always selected while WLEN is high
XWR VDD VDD WLEN_G WLR VDD VSS wl_driver
XLR WLR WLRFAR VSS rd_replica_line
XIDLE PD WLRFAR IDLE VDD VSS rd_nor2 wn=1.26 wp=3.36

* predecoded lines and WLEN run the height of the 64 drivers, four times the 256-bit wire
CwPA0 PA0 VSS 16f
CwPA1 PA1 VSS 16f
CwPA2 PA2 VSS 16f
CwPA3 PA3 VSS 16f
CwPA4 PA4 VSS 16f
CwPA5 PA5 VSS 16f
CwPA6 PA6 VSS 16f
CwPA7 PA7 VSS 16f
CwPB0 PB0 VSS 16f
CwPB1 PB1 VSS 16f
CwPB2 PB2 VSS 16f
CwPB3 PB3 VSS 16f
CwPB4 PB4 VSS 16f
CwPB5 PB5 VSS 16f
CwPB6 PB6 VSS 16f
CwPB7 PB7 VSS 16f
CwWLEN WLEN_G VSS 32f
CwPD_B PD_B VSS 1f
CwRWL RWL VSS 2f
CwIDLE IDLE VSS 2f
.ends row_decoder_1k
