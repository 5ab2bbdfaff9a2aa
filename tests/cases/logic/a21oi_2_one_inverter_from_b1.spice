* n2_a21oi_2 with one of the two output inverters fed by the B1 inverter, so they fight
.subckt n2_a21oi_2 Y A1 A2 B1 VDD VSS
XNA a12_n A1 A2 VDD VSS sg13g2_nand2_1
XIB b1_n B1 VDD VSS sg13g2_inv_1
XNO y_n a12_n b1_n VDD VSS sg13g2_nand2_1
XIY0 Y y_n VDD VSS sg13g2_inv_1
XIY1 Y b1_n VDD VSS sg13g2_inv_1
.ends
