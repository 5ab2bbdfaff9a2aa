* The made-up chain cells without the inverter.
.subckt tp_a21oi_1 VSS B1 Y A2 VDD A1
.ends
.subckt tp_nand2_1 Y B A VSS
+ VDD
.ends
