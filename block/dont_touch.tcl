# Keep our row cells out of the resizer's reach

# global_connect skips dont_touch instances, so the supply pins are joined
# here first, with the same rules as the platform's pdn.tcl.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach cell $::env(IFFY_DONT_TOUCH) {
  set instances [get_cells -quiet -filter "ref_name == $cell" *]
  if { [llength $instances] == 0 } {
    error "no instance of $cell in the netlist"
  }
  set_dont_touch $instances
  puts "dont_touch on [llength $instances] $cell instances"
}
