# Keep our row cells out of the resizer's reach
foreach cell $::env(IFFY_CELLS) {
  set instances [get_cells -quiet -filter "ref_name == $cell" *]
  if { [llength $instances] == 0 } {
    error "no instance of $cell in the netlist"
  }
  set_dont_touch $instances
  puts "dont_touch on [llength $instances] $cell instances"
}
