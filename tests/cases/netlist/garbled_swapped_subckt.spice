* n2_a21oi_1 with the subckt name and a net of XNO swapped, so its last word is a net
.subckt n2_a21oi_1 Y A1 A2 B1 VDD VSS
XNA a12_n A1 A2 VDD VSS sg13g2_nand2_1
XIB b1_n B1 VDD VSS sg13g2_inv_1
XNO y_n sg13g2_nand2_1 b1_n VDD VSS a12_n
XIY Y y_n VDD VSS sg13g2_inv_1
.ends
