* n2_o21ai_1 one literal off: the output NAND takes A1 where it should take B1
.subckt n2_o21ai_1 Y A1 A2 B1 VDD VSS
XIA1 a1_n A1 VDD VSS sg13g2_inv_1
XIA2 a2_n A2 VDD VSS sg13g2_inv_1
XNA a12_or a1_n a2_n VDD VSS sg13g2_nand2_1
XNO Y a12_or A1 VDD VSS sg13g2_nand2_1
.ends
