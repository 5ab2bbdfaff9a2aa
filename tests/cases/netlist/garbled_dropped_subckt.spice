* n2_a21oi_1 with the subckt name of XNO dropped, so its last word is a supply net
.subckt n2_a21oi_1 Y A1 A2 B1 VDD VSS
XNA a12_n A1 A2 VDD VSS sg13g2_nand2_1
XIB b1_n B1 VDD VSS sg13g2_inv_1
XNO y_n a12_n b1_n VDD VSS
XIY Y y_n VDD VSS sg13g2_inv_1
.ends
