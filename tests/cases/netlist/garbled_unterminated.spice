* subckt without .ends
.subckt case_top Y A B VDD VSS
XNY Y A B VDD VSS sg13g2_nand2_1
