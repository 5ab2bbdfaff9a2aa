* NAND2-only A22OI: Y = INV(NAND(NAND(A1, A2), NAND(B1, B2)))
.subckt n2_a22oi_1 Y A1 A2 B1 B2 VDD VSS
XNA a12_n A1 A2 VDD VSS sg13g2_nand2_1
XNB b12_n B1 B2 VDD VSS sg13g2_nand2_1
XNO y_n a12_n b12_n VDD VSS sg13g2_nand2_1
XIY Y y_n VDD VSS sg13g2_inv_1
.ends
