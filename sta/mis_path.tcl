# Time paths through cells whose inputs switch together

# Read and link the circuits
read_liberty $::env(URMA_LIBERTY)
read_verilog $::env(URMA_NETLIST)
link_design $::env(URMA_TOP)
set_cmd_units -time ns -capacitance pF -digits 6

# Load each circuit's output with its own end load
foreach {index edge load} $::env(URMA_CIRCUITS) {
  set_load $load [get_ports out_$index]
}

# Read the derate tables and the per-instance writer
source $::env(URMA_FACTORS)
source [file join [file dirname [info script]] mis_derate.tcl]

# Read the reporting procedures
source [file join [file dirname [info script]] report_procs.tcl]

# Arrival at the first cell's output and at the path output of one circuit
proc report_circuit {slew mode index edge delay} {
  # print the load that the port holds, so that a port left unloaded shows
  set load [number [sta::format_capacitance [sta::port_ext_pin_cap [get_ports out_$index] max] 6]]
  set ends [find_timing_paths -${edge}_from [get_ports in_$index] -to [get_ports out_$index] \
    -unconstrained -path_delay $delay]
  if {[llength $ends] != 1} {
    error "[llength $ends] $delay paths from in_$index $edge, expected one"
  }
  set found {}
  foreach point [get_property [lindex $ends 0] points] {
    set name [get_full_name [get_property $point pin]]
    if {$name eq "c${index}_first/Y" || $name eq "out_$index"} {
      lappend found [edge_name [$point edge]] [number [get_property $point arrival]]
    }
  }
  if {[llength $found] != 4} {
    error "the $delay path of circuit $index passes neither c${index}_first/Y nor out_$index once"
  }
  lassign $found first_edge first out_edge out
  puts "MIS path slew=$slew mode=$mode index=$index load=$load delay=$delay first=$first_edge $first\
 out=$out_edge $out"
}

# Time every circuit at each slew, with no derate, the per-cell file and the per-instance file
foreach slew $::env(URMA_SLEWS) {
  set_input_transition $slew [all_inputs]
  foreach mode {none cell instance} {
    unset_timing_derate
    if {$mode eq "cell"} {
      read_sdc $::env(URMA_CELL_SDC)
    } elseif {$mode eq "instance"} {
      # the derates follow each instance's slews, so the file is written again at each input slew
      set file [file join $::env(URMA_INSTANCE_SDC) "instances_$slew.sdc"]
      foreach item [urma_mis_write_instance_derates $file] {
        lassign $item name edge kind factor
        puts "MIS factor slew=$slew instance=$name edge=$edge kind=$kind value=$factor"
      }
      read_sdc $file
    }
    foreach {index edge load} $::env(URMA_CIRCUITS) {
      foreach delay {min max} {
        report_circuit $slew $mode $index $edge $delay
      }
    }
  }
}
puts "MIS end"
