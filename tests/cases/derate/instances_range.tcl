# Write the per-instance derates of a small netlist whose outputs carry a least and a largest load

read_liberty $::env(URMA_LIBERTY)
read_verilog $::env(URMA_NETLIST)
link_design two_cells
set_cmd_units -time ns -capacitance pF -digits 6
set_input_transition 0.1 [all_inputs]
set_load -min 0.002 [all_outputs]
set_load -max 0.02 [all_outputs]
source $::env(URMA_FACTORS)
source [file join $::env(URMA_STA) mis_derate.tcl]
foreach item [urma_mis_write_instance_derates $::env(URMA_OUT)] {
  puts "DERATE $item"
}
read_sdc $::env(URMA_OUT)
