# ----------------------------------------------------------------------------
# tapcell.tcl    clTAP as tap and endcap, with the tap reach check
# ----------------------------------------------------------------------------

source $::env(CLADOMO_TEMPLATE_TCL)
source [file join [file dirname [info script]] tapcheck.tcl]

# The tap is also the endcap, so that a row shorter than the tap distance
# still starts and ends with a tap.
tapcell -distance $cladomo_tap_distance \
  -tapcell_master $cladomo_tap_cell \
  -endcap_master $cladomo_tap_cell

# tap reach
set block    [ord::get_db_block]
set problems [cladomo_tap_problems $block $cladomo_tap_cell $cladomo_tap_every_sites $cladomo_site_width]
foreach problem $problems {
  puts "cladomo tapcell: $problem"
}
if { [llength $problems] > 0 } {
  error "cladomo tapcell: [llength $problems] tap problems against a reach of $cladomo_tap_every_sites sites"
}
puts "cladomo tapcell: [llength [$block getRows]] rows, each starts and ends with a tap, taps at most $cladomo_tap_every_sites sites apart"
