# Take SYNCGEN_X1 off the clock net while CTS runs

# TritonCTS puts every clock pin that is not a register clock into a tree of its own
# for macros, which would give the generator a branch apart from its flops and fails
# on a dont_touch instance. clock_leaf.tcl joins the pin to a leaf after CTS.

set parked 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] != "SYNCGEN_X1" } {
    continue
  }
  set iterm [$inst findITerm CLK]
  set net [$iterm getNet]
  if { [string equal $net NULL] } {
    error "clock_park.tcl: [$inst getName]/CLK is on no net"
  }
  $inst setDoNotTouch 0
  $iterm disconnect
  $inst setDoNotTouch 1
  puts "clock_park.tcl: [$inst getName]/CLK taken off [$net getName] for CTS"
  incr parked
}
if { $parked == 0 } {
  error "clock_park.tcl: no SYNCGEN_X1 instance in the block"
}
