* kit NAND2 called with a length parameter
.subckt case_top Y A B VDD VSS
XNY Y A B VDD VSS sg13g2_nand2_1 l=260n
.ends
