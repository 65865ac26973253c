* tatrom 1-kbit top level: sequencer, 64-row decoder, 64 x 16 array, five sense paths, four latches

.subckt tatrom_1k CLK RST_N READ ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 ADDR6 ADDR7 SAE_DLY0 SAE_DLY1 SAE_DLY2 PD FT VCLAMP IBIAS DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS

* control
XSEQ CLK RST_N READ ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 ADDR6 ADDR7 SAE_DLY0 SAE_DLY1 SAE_DLY2 PD FT Q0 Q1 Q2 Q3
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 CSEL0 CSEL1 CSEL2 CSEL3 WLEN SAE LRST WAKE DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS sequencer_1k
XDEC ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 WLEN PD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31
+ WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47 WL48 WL49 WL50
+ WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63 IDLE RWL VDD VSS row_decoder_1k

* array
XARR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20
+ WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39
+ WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47 WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58
+ WL59 WL60 WL61 WL62 WL63 RWL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ RBL VDD VSS rom_array_1k

* column muxes, bit b on columns 4b to 4b+3
XMUX0 BL0 BL1 BL2 BL3 CSEL0 CSEL1 CSEL2 CSEL3 X0 VSS colmux4
XMUX1 BL4 BL5 BL6 BL7 CSEL0 CSEL1 CSEL2 CSEL3 X1 VSS colmux4
XMUX2 BL8 BL9 BL10 BL11 CSEL0 CSEL1 CSEL2 CSEL3 X2 VSS colmux4
XMUX3 BL12 BL13 BL14 BL15 CSEL0 CSEL1 CSEL2 CSEL3 X3 VSS colmux4
XMUXR RBL VSS VSS VSS VDD VSS VSS VSS RX VSS colmux4

* conveyors, force and sense joined at the mux output; the reference cell is on except
* in power-down, so its conveyor needs no standing current
XCV0 X0 X0 SN0 VCLAMP VBP IDLE VDD VSS conveyor
XCV1 X1 X1 SN1 VCLAMP VBP IDLE VDD VSS conveyor
XCV2 X2 X2 SN2 VCLAMP VBP IDLE VDD VSS conveyor
XCV3 X3 X3 SN3 VCLAMP VBP IDLE VDD VSS conveyor
XCVR RX RX RZ VCLAMP VBP VSS VDD VSS conveyor

* reference and sense
XREF RZ SN0 SN1 SN2 SN3 VDD VSS refmirror
XLAT0 SN0 SAE LRST Q0 VDD VSS latch
XLAT1 SN1 SAE LRST Q1 VDD VSS latch
XLAT2 SN2 SAE LRST Q2 VDD VSS latch
XLAT3 SN3 SAE LRST Q3 VDD VSS latch
XBIAS IBIAS PD WAKE VBP VCLAMP VDD VSS bias

* estimated wire loads between blocks. The taller array lengthens only the bitlines and
* the decoder's predecoded lines and WLEN, which the array and decoder netlists carry.
* The sequencer, the predecoders' inputs, the reference cell and the sense paths sit at
* the row 0 end, so these wires keep the 256-bit estimates
CwCSEL0 CSEL0 VSS 6f
CwCSEL1 CSEL1 VSS 6f
CwCSEL2 CSEL2 VSS 6f
CwCSEL3 CSEL3 VSS 6f
CwROW0 ROW0 VSS 3f
CwROW1 ROW1 VSS 3f
CwROW2 ROW2 VSS 3f
CwROW3 ROW3 VSS 3f
CwROW4 ROW4 VSS 3f
CwROW5 ROW5 VSS 3f
CwWLEN WLEN VSS 4f
CwSAE SAE VSS 8f
CwLRST LRST VSS 8f
CwIDLE IDLE VSS 8f
CwPD PD VSS 10f
CwWAKE WAKE VSS 8f
CwRWL RWL VSS 3f
CwX0 X0 VSS 2f
CwX1 X1 VSS 2f
CwX2 X2 VSS 2f
CwX3 X3 VSS 2f
CwRX RX VSS 2f
CwRZ RZ VSS 3f
CwSN0 SN0 VSS 2f
CwSN1 SN1 VSS 2f
CwSN2 SN2 VSS 2f
CwSN3 SN3 VSS 2f
CwQ0 Q0 VSS 4f
CwQ1 Q1 VSS 4f
CwQ2 Q2 VSS 4f
CwQ3 Q3 VSS 4f
CwVBP VBP VSS 10f
CwVCLAMP VCLAMP VSS 10f
.ends tatrom_1k
