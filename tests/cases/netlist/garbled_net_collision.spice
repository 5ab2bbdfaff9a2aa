* top net named like the inner stack net of XNY
.subckt case_top Y A B VDD VSS
XNY NY_net1 A B VDD VSS sg13g2_nand2_1
XIY Y NY_net1 VDD VSS sg13g2_inv_1
.ends
