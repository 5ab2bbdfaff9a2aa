* AND2 through a local helper that holds no transistors
.subckt case_and2 Y A B VDD VSS
XH1 Y A B VDD VSS case_nand_inv
.ends

.subckt case_nand_inv Y A B VDD VSS
XNY mid A B VDD VSS sg13g2_nand2_1
XIY Y mid VDD VSS sg13g2_inv_1
.ends
