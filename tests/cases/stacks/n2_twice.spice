* A and B meet at two NAND2 gates, XNP and XNQ
.subckt n2_twice Y A B VDD VSS
XNP p A B VDD VSS sg13g2_nand2_1
XNQ q B A VDD VSS sg13g2_nand2_1
XNY Y p q VDD VSS sg13g2_nand2_1
.ends
