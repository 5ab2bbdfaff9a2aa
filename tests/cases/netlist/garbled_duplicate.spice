* one subckt name defined twice, the second in capitals
.subckt case_top Y A VDD VSS
XIY Y A VDD VSS sg13g2_inv_1
.ends
.SUBCKT CASE_TOP Y A VDD VSS
XIY Y A VDD VSS sg13g2_inv_1
.ENDS
