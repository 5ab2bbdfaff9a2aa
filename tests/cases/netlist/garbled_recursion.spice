* two helpers that call each other
.subckt case_top Y A VDD VSS
XH1 Y A VDD VSS case_ping
.ends
.subckt case_ping Y A VDD VSS
XP Y A VDD VSS case_pong
.ends
.subckt case_pong Y A VDD VSS
XQ Y A VDD VSS case_ping
.ends
