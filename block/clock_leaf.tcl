# Join the CLK pin of every SYNCGEN_X1 to the flops' clock leaf

# clock_park.tcl took the pin off the root net before CTS. We join it here to the
# leaf net that drives the most flop clock pins, because its pulses must start from
# the same edge as its flops. A tie goes to the leaf buffer nearest the generator.

set block [ord::get_db_block]
set generators {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "SYNCGEN_X1" } {
    lappend generators $inst
  }
}
if { [llength $generators] == 0 } {
  error "clock_leaf.tcl: no SYNCGEN_X1 instance in the block"
}

# leaves and their flops
set leaves {}
foreach net [$block getNets] {
  set flops 0
  set driver ""
  foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    if { [[$iterm getMTerm] getName] == "CLK" && [[$inst getMaster] getName] in $::env(IFFY_LEAF_FLOPS) } {
      incr flops
    }
    if { [$iterm isOutputSignal] } {
      set driver $inst
    }
  }
  if { $flops > 0 && $driver != "" } {
    lappend leaves [list $net $flops $driver]
  }
}
if { [llength $leaves] == 0 } {
  error "clock_leaf.tcl: no net driven by a cell reaches a clock pin of $::env(IFFY_LEAF_FLOPS)"
}

proc distance { first second } {
  lassign [$first getLocation] x1 y1
  lassign [$second getLocation] x2 y2
  return [expr { abs($x1 - $x2) + abs($y1 - $y2) }]
}

foreach generator $generators {
  set best ""
  foreach leaf $leaves {
    lassign $leaf net flops driver
    set far [distance $driver $generator]
    if { $best == "" || $flops > $best_flops
         || ($flops == $best_flops && ($far < $best_far
             || ($far == $best_far && [string compare [$net getName] [[lindex $best 0] getName]] < 0))) } {
      set best $leaf
      set best_flops $flops
      set best_far $far
    }
  }
  lassign $best net flops driver
  set iterm [$generator findITerm CLK]
  if { ![string equal [$iterm getNet] NULL] } {
    error "clock_leaf.tcl: [$generator getName]/CLK is still on [[$iterm getNet] getName] after CTS"
  }

  # dont_touch is lifted for the connection and set again
  $generator setDoNotTouch 0
  $iterm connect $net
  $generator setDoNotTouch 1
  puts "clock_leaf.tcl: [$generator getName]/CLK joined to [$net getName], which drives $flops flop clock pins"
}
