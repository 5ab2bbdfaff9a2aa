# Reporting procedures of the timing scripts

# Name a transition mark
proc edge_name {mark} {
  if {$mark eq "^"} {
    return rise
  } elseif {$mark eq "v"} {
    return fall
  }
  error "unknown transition $mark"
}

# Print a figure, refusing anything that is not a number
proc number {text} {
  if {![string is double -strict $text]} {
    error "not a number: $text"
  }
  return [format %.6f $text]
}
