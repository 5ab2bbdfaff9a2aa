# Time one inverter's output edges with and without a derate file

read_liberty $::env(URMA_LIBERTY)
read_verilog $::env(URMA_NETLIST)
link_design one_inverter
set_cmd_units -time ns -capacitance pF -digits 6
set_input_transition 0.1 [get_ports in]
set_load 0.01 [get_ports out]

# Print the output arrival of each input edge, least and greatest
proc report_edges {tag} {
  foreach edge {rise fall} {
    foreach delay {min max} {
      set found [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] -unconstrained -path_delay $delay]
      set point [lindex [get_property [lindex $found 0] points] end]
      set mark [expr {[$point edge] eq "^" ? "rise" : "fall"}]
      puts "EDGE $tag input=$edge out=$mark delay=$delay arrival=[get_property $point arrival]"
    }
  }
}

report_edges plain
read_sdc $::env(URMA_SDC)
report_edges derated
