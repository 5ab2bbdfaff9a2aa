* n2_inv_1 with the inverter's supplies swapped
.subckt n2_inv_1 Y A VDD VSS
XIY Y A VSS VDD sg13g2_inv_1
.ends
