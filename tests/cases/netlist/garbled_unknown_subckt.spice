* instance of a subckt that exists nowhere
.subckt case_top Y A B VDD VSS
XNY Y A B VDD VSS case_missing_nand2
.ends
