* arrangement that calls a kit complex gate
.subckt case_top Y A1 A2 B1 VDD VSS
XC Y A1 A2 B1 VDD VSS sg13g2_a21oi_1
.ends
