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

# Load the path output
set input [get_ports $::env(URMA_INPUT)]
set output [get_ports $::env(URMA_OUTPUT)]
set stages $::env(URMA_STAGES)
set_load $::env(URMA_LOAD) $output

# Read the reporting procedures
source [file join [file dirname [info script]] report_procs.tcl]

# Print every timing arc that ends on a stage output
# Each arc is printed with its own delay and slew, so the group that
# sets the arrival and the one that sets the slew can be told apart.
proc report_arcs {slew index pin_name} {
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
        puts "PATH arc slew=$slew index=$index from=$from cond=$cond disabled=$disabled\
 arc=$arc_edges delay=[number $delay] transition=[number $transition]"
      }
    }
    $edges finish
  }
}

# Report each stage output for both edges of the path input
foreach slew $::env(URMA_SLEWS) {
  set_input_transition $slew $input
  foreach direction {rise fall} {
    set ends [find_timing_paths -${direction}_from $input -to $output -unconstrained -path_delay max]
    if {[llength $ends] != 1} {
      error "[llength $ends] paths from the $direction input edge, expected one"
    }
    foreach point [get_property [lindex $ends 0] points] {
      set pin [get_property $point pin]
      set name [get_full_name $pin]
      set index [lsearch -exact $stages $name]
      if {$index < 0} {
        continue
      }
      set edge [edge_name [$point edge]]
      set arrival [get_property $point arrival]
      set transition [get_property $pin slew_max_$edge]
      puts "PATH stage slew=$slew input=$direction index=[expr {$index + 1}] pin=$name edge=$edge\
 arrival=[number $arrival] transition=[number $transition]"
    }
  }
  for {set index 0} {$index < [llength $stages]} {incr index} {
    report_arcs $slew [expr {$index + 1}] [lindex $stages $index]
  }
}
puts "PATH end"
