* n2_xor2_1 with the middle NAND's output misnamed, so two NANDs read a net that nothing drives
.subckt n2_xor2_1 X A B VDD VSS
XNM mid A B VDD VSS sg13g2_nand2_1
XNA a_m A m VDD VSS sg13g2_nand2_1
XNB b_m B m VDD VSS sg13g2_nand2_1
XNX X a_m b_m VDD VSS sg13g2_nand2_1
.ends
