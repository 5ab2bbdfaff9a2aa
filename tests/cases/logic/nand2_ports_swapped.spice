* n2_nand2_1 with its output listed after its inputs, unlike the kit cell's port order
.subckt n2_nand2_1 A B Y VDD VSS
XNY Y A B VDD VSS sg13g2_nand2_1
.ends
