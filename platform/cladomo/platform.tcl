# ----------------------------------------------------------------------------
# platform.tcl    steps that need a buffer cell, turned off
# ----------------------------------------------------------------------------

# The library has no buffer until clBUF_4, and these steps stop with RSZ-0022
# without one. Each is replaced by a message so that the log says it was skipped.
proc cladomo_skipped { step } {
  puts "cladomo: $step skipped, the library has no buffer cell until clBUF_4"
}

proc repair_design_helper { args } {
  cladomo_skipped repair_design
}

proc repair_timing_helper { args } {
  cladomo_skipped repair_timing
}

proc recover_power_helper { args } {
  cladomo_skipped recover_power
}

proc clock_tree_synthesis { args } {
  cladomo_skipped clock_tree_synthesis
}
