* port lists of the tiny cells, in kit order
.subckt tiny_inv Y A VDD VSS
.ends
.subckt tiny_nand2b Y A_N B VDD VSS
.ends
.subckt tiny_dff Q CLK D RESET_B VDD VSS
.ends
.subckt tiny_buf X A VDD VSS
.ends
.subckt tiny_nand2 Y A B VDD VSS
.ends
