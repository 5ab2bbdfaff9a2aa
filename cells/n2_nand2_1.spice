* NAND2-only NAND2
.subckt n2_nand2_1 Y A B VDD VSS
XNY Y A B VDD VSS sg13g2_nand2_1
.ends
