.subckt small A B CLK Y Z VDD VSS
Xg1 A B VSS VSS VDD VDD n1 sky130_fd_sc_hd__nand2_1
Xg2 n1 VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
Xg3 CLK n1 A VSS VSS VDD VDD Z sky130_fd_sc_hd__dfrtp_1
.ends small
