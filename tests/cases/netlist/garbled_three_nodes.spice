* transistor with a missing bulk node
.subckt case_top Y A VDD VSS
XN0 Y A VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
