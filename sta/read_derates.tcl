# Read the derates of multiple-input switching as a user would

# Read the library, the per-cell file and the derate tables
read_liberty $::env(URMA_LIBERTY)
read_sdc $::env(URMA_SDC)
source $::env(URMA_FACTORS)
source [file join [file dirname [info script]] mis_derate.tcl]

# Interpolate every table once, which refuses a garbled one
foreach cell [dict keys $urma_mis_ratios] {
  set slews [dict get $urma_mis_ratios $cell slews]
  set loads [dict get $urma_mis_ratios $cell loads]
  foreach case [dict get $urma_mis_ratios $cell cases] {
    foreach key {edge top bottom side} {
      dict get $case $key
    }
    foreach kind {early late} {
      urma_mis_interpolate $slews $loads [dict get $case $kind] [lindex $slews 1] [lindex $loads 1]
    }
  }
}
puts "MIS read [dict size $urma_mis_ratios] cells"
