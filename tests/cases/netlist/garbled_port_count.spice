* NAND2 instance with four connections for five ports
.subckt case_top Y A B VDD VSS
XNY Y A VDD VSS sg13g2_nand2_1
.ends
