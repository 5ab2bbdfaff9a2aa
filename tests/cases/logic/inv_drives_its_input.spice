* n2_buf_1 whose second inverter drives the input pin
.subckt n2_buf_1 X A VDD VSS
XIA a_n A VDD VSS sg13g2_inv_1
XIX A a_n VDD VSS sg13g2_inv_1
.ends
