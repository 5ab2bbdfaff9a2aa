* continuation lines, comments and case
.SubCkt Case_Syntax Y A
+ VDD VSS   $ supplies last
* comment between a line and its continuation
XN0 Y A VSS VSS sg13_lv_nmos
* another comment
+ w = 740.00n l=130.00n ; trailing comment
+ ng=1 m=1
XP0 Y A VDD VDD SG13_LV_PMOS w=1.12u l=130.00n ng=1 m=1
XU1 Y A VDD VSS Sg13g2_Inv_1
.Ends Case_Syntax
.end
