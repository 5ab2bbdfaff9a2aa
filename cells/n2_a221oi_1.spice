* NAND2-only A221OI: Y = INV(NAND(INV(NAND(NAND(A1, A2), NAND(B1, B2))), INV(C1)))
.subckt n2_a221oi_1 Y A1 A2 B1 B2 C1 VDD VSS
XNA a12_n A1 A2 VDD VSS sg13g2_nand2_1
XNB b12_n B1 B2 VDD VSS sg13g2_nand2_1
XNAB ab_or a12_n b12_n VDD VSS sg13g2_nand2_1
XIAB ab_nor ab_or VDD VSS sg13g2_inv_1
XIC c1_n C1 VDD VSS sg13g2_inv_1
XNO y_n ab_nor c1_n VDD VSS sg13g2_nand2_1
XIY Y y_n VDD VSS sg13g2_inv_1
.ends
