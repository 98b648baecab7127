# ----------------------------------------------------------------------------
# tapcheck.tcl    tap reach of every placed row
# ----------------------------------------------------------------------------

# Every row must start and end with a tap, and the origins of neighbouring
# taps may lie at most reach_sites apart. Returns one line a problem.
proc cladomo_tap_problems { block tap_cell reach_sites site_width } {
  set dbu   [$block getDefUnits]
  set reach [expr { round($reach_sites * $site_width * $dbu) }]
  set taps  [dict create]
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] ne $tap_cell } {
      continue
    }
    set box [$inst getBBox]
    dict lappend taps [$box yMin] [list [$box xMin] [$box xMax]]
  }

  set problems {}
  foreach row [$block getRows] {
    set box  [$row getBBox]
    set name [$row getName]
    if { ![dict exists $taps [$box yMin]] } {
      lappend problems "row $name holds no $tap_cell"
      continue
    }
    set spans [lsort -integer -index 0 [dict get $taps [$box yMin]]]

    # row ends
    if { [lindex $spans 0 0] > [$box xMin] } {
      lappend problems "row $name does not start with a tap"
    }
    if { [lindex $spans end 1] < [$box xMax] } {
      lappend problems "row $name does not end with a tap"
    }

    # neighbouring taps
    set previous [lindex $spans 0 0]
    foreach span [lrange $spans 1 end] {
      set gap [expr { [lindex $span 0] - $previous }]
      if { $gap > $reach } {
        lappend problems [format "row %s: taps at %.3f and %.3f um are %.2f sites apart" \
          $name [expr { double($previous) / $dbu }] [expr { double([lindex $span 0]) / $dbu }] \
          [expr { double($gap) / $dbu / $site_width }]]
      }
      set previous [lindex $span 0]
    }
  }
  return $problems
}
