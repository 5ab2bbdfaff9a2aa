* Port order of the made-up chain cells, shuffled on purpose. No devices.
.subckt tp_a21oi_1 VSS B1 Y A2 VDD A1
.ends
.subckt tp_inv_1 A VDD VSS Y
.ends
.subckt tp_nand2_1 Y B A VSS
+ VDD
.ends
.subckt tp_buf_1 VDD X VSS A
.ends
