* Made-up cells for the kit reader tests
.subckt t_aoi B1 VSS Y
+ A2 VDD A1
XN0 Y B1 VSS VSS nch w=1u l=1u
.ends
.SUBCKT t_internal Z A VDD VSS
.ends
.subckt t_two_outputs Y Z A VDD VSS
.ends
.subckt t_no_output A B VDD VSS
.ends
.subckt t_no_function Y A VDD VSS
.ends
.subckt t_inout Y A VDD VSS
.ends
.subckt t_no_direction Y A VDD VSS
.ends
.subckt t_extra_pin Y A VDD VSS
.ends
.subckt t_extra_port Y A B VDD VSS
.ends
.subckt t_no_vss Y A VDD
.ends
.subckt t_spice_only Y A VDD VSS
.ends
.subckt t_bus Y D VDD VSS
.ends
.subckt t_params Y A VDD VSS w=1u
.ends
