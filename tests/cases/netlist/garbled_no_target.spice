* X line with a name and nothing else
.subckt case_top Y A B VDD VSS
XNY
.ends
