* NAND2-only inverter
.subckt n2_inv_1 Y A VDD VSS
XIY Y A VDD VSS sg13g2_inv_1
.ends
