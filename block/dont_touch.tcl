# Keep our row cells and the SYNC nets out of the resizer's reach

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

# nets on the given cell pins
foreach cell_pin $::env(IFFY_DONT_TOUCH_NETS) {
  lassign [split $cell_pin /] cell pin
  set instances [get_cells -quiet -filter "ref_name == $cell" *]
  if { [llength $instances] == 0 } {
    error "no instance of $cell in the netlist"
  }
  foreach instance $instances {
    set name [get_full_name $instance]/$pin
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if { [llength $net] != 1 } {
      error "$name is on no net"
    }
    set_dont_touch $net
    puts "dont_touch on net [get_full_name $net] of $name"
  }
}
