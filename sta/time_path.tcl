# Time one chain of cells in OpenSTA

# Read and link the chain
read_liberty $::env(URMA_LIBERTY)
read_verilog $::env(URMA_NETLIST)
link_design $::env(URMA_TOP)
set_cmd_units -time ns -capacitance pF -digits 6

# Hold the side input ports, if the chain has any
foreach {port value} $::env(URMA_CASES) {
  set_case_analysis $value [get_ports $port]
}

# Load the fan-out nets, if the chain has any
foreach {net load} $::env(URMA_NET_LOADS) {
  set_load $load [get_nets $net]
}

set input [get_ports $::env(URMA_INPUT)]
set output [get_ports $::env(URMA_OUTPUT)]
set driver $::env(URMA_DRIVER)
set start $::env(URMA_START)
set stages $::env(URMA_STAGES)

# Read the reporting procedures
source [file join [file dirname [info script]] report_procs.tcl]

# Print every timing arc that ends on a stage output
# Each arc is printed with its own delay and slew, so the group that
# sets the arrival and the one that sets the slew can be told apart.
proc report_arcs {slew load index pin_name} {
  set scene [sta::cmd_scene]
  foreach vertex [[get_pins $pin_name] vertices] {
    set edges [$vertex in_edge_iterator]
    while {[$edges has_next]} {
      set edge [$edges next]
      if {[$edge role] eq "wire"} {
        continue
      }
      set from [get_full_name [[$edge from] pin]]
      set cond [$edge cond]
      if {$cond eq ""} {
        set cond "-"
      }
      set disabled [expr {[sta::edge_disable_reason $edge] eq "" ? "no" : "yes"}]
      foreach arc [$edge timing_arcs] {
        set text [sta::report_delay_calc_cmd $edge $arc $scene max 6]
        if {![regexp {Delay = (\S+)} $text -> delay] || ![regexp {Slew = (\S+)} $text -> transition]} {
          error "no delay or slew for $from -> $pin_name"
        }
        set arc_edges "[edge_name [$arc from_edge]]-[edge_name [$arc to_edge]]"
        puts "PATH arc slew=$slew load=$load index=$index from=$from cond=$cond disabled=$disabled\
 arc=$arc_edges delay=[number $delay] transition=[number $transition]"
      }
    }
    $edges finish
  }
}

# Drive the path input with a ramp, straight or through the driving cell
proc drive_input {input slew driver} {
  if {$driver eq ""} {
    set_input_transition $slew $input
  } else {
    lassign $driver cell pin
    set_driving_cell -lib_cell $cell -pin $pin -input_transition_rise $slew -input_transition_fall $slew $input
  }
}

# Report the port and each stage output for both edges of the path input
# OpenSTA puts the driving cell's delay between the port and its load
# pins, so the port net's arrival is read at the first stage's input.
foreach load $::env(URMA_LOADS) {
  set_load $load $output
  foreach slew $::env(URMA_SLEWS) {
    drive_input $input $slew $driver
    foreach direction {rise fall} {
      set ends [find_timing_paths -${direction}_from $input -to $output -unconstrained -path_delay max]
      if {[llength $ends] != 1} {
        error "[llength $ends] paths from the $direction input edge, expected one"
      }
      foreach point [get_property [lindex $ends 0] points] {
        set pin [get_property $point pin]
        set name [get_full_name $pin]
        set edge [edge_name [$point edge]]
        set arrival [get_property $point arrival]
        if {$name eq $start} {
          puts "PATH port slew=$slew load=$load input=$direction pin=$name edge=$edge arrival=[number $arrival]"
          continue
        }
        set index [lsearch -exact $stages $name]
        if {$index < 0} {
          continue
        }
        set transition [get_property $pin slew_max_$edge]
        puts "PATH stage slew=$slew load=$load input=$direction index=[expr {$index + 1}] pin=$name edge=$edge\
 arrival=[number $arrival] transition=[number $transition]"
      }
    }
    for {set index 0} {$index < [llength $stages]} {incr index} {
      report_arcs $slew $load [expr {$index + 1}] [lindex $stages $index]
    }
  }
}
puts "PATH end"
