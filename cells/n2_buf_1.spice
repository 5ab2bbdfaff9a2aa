* NAND2-only buffer
.subckt n2_buf_1 X A VDD VSS
XIA a_n A VDD VSS sg13g2_inv_1
XIX X a_n VDD VSS sg13g2_inv_1
.ends
