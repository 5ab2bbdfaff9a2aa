* NAND2-only XOR2: X = NAND(NAND(A, M), NAND(B, M)) with M = NAND(A, B)
.subckt n2_xor2_1 X A B VDD VSS
XNM m A B VDD VSS sg13g2_nand2_1
XNA a_m A m VDD VSS sg13g2_nand2_1
XNB b_m B m VDD VSS sg13g2_nand2_1
XNX X a_m b_m VDD VSS sg13g2_nand2_1
.ends
