* resistor inside an arrangement
.subckt case_top Y A VDD VSS
XIY Y A VDD VSS sg13g2_inv_1
R1 Y VSS 1k
.ends
