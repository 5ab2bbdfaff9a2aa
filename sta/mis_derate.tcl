# Derates of multiple-input switching per instance

# Find where a value lies on an axis, linearly or in the logarithm, held to the axis ends
proc urma_mis_position {axis value scale} {
  if {$scale ne "linear" && $scale ne "log"} {
    error "unknown axis scale $scale"
  }
  set count [llength $axis]
  if {$count < 2} {
    error "an axis needs two values or more, not {$axis}"
  }
  if {![string is double -strict $value] || $value < 0} {
    error "cannot interpolate at $value, which is not a number of zero or more"
  }
  set previous 0
  foreach point $axis {
    if {![string is double -strict $point] || $point <= $previous} {
      error "axis {$axis} does not rise through positive numbers"
    }
    set previous $point
  }
  if {$value <= [lindex $axis 0]} {
    return [list 0 0.0]
  }
  if {$value >= [lindex $axis end]} {
    return [list [expr {$count - 2}] 1.0]
  }
  for {set index 0} {$index < $count - 1} {incr index} {
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    if {$value <= $high} {
      if {$scale eq "log"} {
        return [list $index [expr {log($value / $low) / log($high / $low)}]]
      }
      return [list $index [expr {($value - $low) / ($high - $low)}]]
    }
  }
}

# Interpolate a table of slews (rows) and loads (columns), linearly in slew and in the logarithm of load
# A derate moves most at small loads, so the load axis is logarithmic. Along slew the logarithm missed the
# derates simulated between 329 ps and 2.51 ns by up to 0.22 and a straight line by up to 0.12.
proc urma_mis_interpolate {slews loads table slew load} {
  if {[llength $table] != [llength $slews]} {
    error "a table of [llength $table] rows for [llength $slews] slews"
  }
  foreach row $table {
    if {[llength $row] != [llength $loads]} {
      error "a table row of [llength $row] values for [llength $loads] loads"
    }
    foreach value $row {
      if {![string is double -strict $value]} {
        error "table value $value is not a number"
      }
    }
  }
  lassign [urma_mis_position $slews $slew linear] row along
  lassign [urma_mis_position $loads $load log] column across
  set low [lindex $table $row]
  set high [lindex $table [expr {$row + 1}]]
  set left [expr {[lindex $low $column] * (1 - $along) + [lindex $high $column] * $along}]
  set right [expr {[lindex $low [expr {$column + 1}]] * (1 - $along) + [lindex $high [expr {$column + 1}]] * $along}]
  return [expr {$left * (1 - $across) + $right * $across}]
}

# Hold a ratio to a factor: early from 0 to 1, late from 1 to 2
# Inputs can also arrive far apart, and then the single-input delay holds. OpenSTA warns on a derate above 2.
proc urma_mis_clamp {kind ratio} {
  if {$kind eq "early"} {
    return [expr {min(1.0, max(0.0, $ratio))}]
  } elseif {$kind eq "late"} {
    return [expr {min(2.0, max(1.0, $ratio))}]
  }
  error "unknown derate kind $kind"
}

# Refuse a factor that breaks 0 <= early <= 1 <= late <= 2
proc urma_mis_check {kind factor} {
  if {![string is double -strict $factor]} {
    error "$kind factor $factor is not a number"
  }
  if {$kind eq "early" && ($factor > 1.0 || $factor < 0.0)} {
    error "early factor $factor lies outside 0 to 1"
  }
  if {$kind eq "late" && ($factor < 1.0 || $factor > 2.0)} {
    error "late factor $factor lies outside 1 to 2"
  }
  if {$kind ne "early" && $kind ne "late"} {
    error "unknown derate kind $kind"
  }
  return $factor
}

# Input pins of an instance that a signal can switch, and the constant level of each other input pin
proc urma_mis_pin_levels {instance} {
  set switching {}
  set levels {}
  foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
    set value [sta::pin_sim_logic_value $pin]
    set name [get_property $pin lib_pin_name]
    if {$value eq "X"} {
      lappend switching $pin
    } else {
      dict set levels $name $value
    }
  }
  return [list $switching $levels]
}

# The swept cases that can happen at an instance: both pins of the pair switch, and no constant pin
# contradicts the side state in which the case was swept
proc urma_mis_cases {cell switching levels edge} {
  global urma_mis_ratios
  set names {}
  foreach pin $switching {
    lappend names [get_property $pin lib_pin_name]
  }
  set found {}
  foreach case [dict get $urma_mis_ratios $cell cases] {
    if {[dict get $case edge] ne $edge} {
      continue
    }
    if {[lsearch -exact $names [dict get $case top]] < 0 || [lsearch -exact $names [dict get $case bottom]] < 0} {
      continue
    }
    set possible 1
    foreach {pin level} [dict get $case side] {
      if {[dict exists $levels $pin] && [dict get $levels $pin] ne $level} {
        set possible 0
      }
    }
    if {$possible} {
      lappend found $case
    }
  }
  return $found
}

# Write a derate for each instance of a cell with tables, from its pins' slews and its load, and return them
# Only the cases that can happen at the instance count. Early takes the least derate over them and over the
# slews of the pair's two pins, and late the largest. An instance where no pair can switch together gets none.
proc urma_mis_write_instance_derates {path} {
  global urma_mis_ratios
  set scene [sta::cmd_scene]
  set stream [open $path w]
  puts $stream "# Per-instance derates of multiple-input switching, written by sta/mis_derate.tcl"
  puts $stream "# from the derate tables of [file tail $::env(URMA_FACTORS)]"
  set written {}
  foreach instance [lsort [get_cells *]] {
    set cell [get_property $instance ref_name]
    if {![dict exists $urma_mis_ratios $cell]} {
      continue
    }
    set name [get_full_name $instance]
    set outputs [get_pins -of_objects $instance -filter "direction == output"]
    if {[llength $outputs] != 1} {
      error "$name has [llength $outputs] output pins, not one"
    }
    set net [[lindex $outputs 0] net]
    lassign [urma_mis_pin_levels $instance] switching levels
    set slews [dict get $urma_mis_ratios $cell slews]
    set loads [dict get $urma_mis_ratios $cell loads]
    foreach edge {rise fall} {
      set cases [urma_mis_cases $cell $switching $levels $edge]
      if {$cases eq {}} {
        puts $stream "# $name $cell input $edge: no pair of this instance switches together, so no derate"
        continue
      }
      foreach kind {early late} {
        # take the slews and the load that the same analysis takes, since a range's ends differ
        set way [expr {$kind eq "early" ? "min" : "max"}]
        set load [sta::capacitance_sta_ui [$net capacitance $scene $way]]
        set ratios {}
        set used {}
        foreach case $cases {
          foreach pin_name [list [dict get $case top] [dict get $case bottom]] {
            set pin [get_pins "$name/$pin_name"]
            set slew [get_property $pin slew_${way}_$edge]
            lappend used "$pin_name [format %.6g $slew]"
            lappend ratios [urma_mis_interpolate $slews $loads [dict get $case $kind] $slew $load]
          }
        }
        set ratio [expr {$kind eq "early" ? [tcl::mathfunc::min {*}$ratios] : [tcl::mathfunc::max {*}$ratios]}]
        set factor [urma_mis_check $kind [urma_mis_clamp $kind $ratio]]
        set count [expr {[llength $cases] == 1 ? "1 case" : "[llength $cases] cases"}]
        puts $stream "# $name $cell input $edge $kind: derate [format %.4f $ratio] over $count at\
 slews (ns) [join [lsort -unique $used] {, }] and load [format %.6g $load] pF"
        puts $stream "set_timing_derate -$kind -$edge -cell_delay [format %.6f $factor] \[get_cells {$name}\]"
        lappend written [list $name $edge $kind [format %.6f $factor]]
      }
    }
  }
  close $stream
  return $written
}
