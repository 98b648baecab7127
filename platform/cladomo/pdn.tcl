# ----------------------------------------------------------------------------
# pdn.tcl    Metal1 followpins and TopMetal1 supply straps
# ----------------------------------------------------------------------------

source $::env(CLADOMO_TEMPLATE_TCL)

# strap size, above TM1.a and with TM1.b between a VDD and a VSS strap
set strap_width  1.80
set strap_pitch  10.08
set strap_offset 1.00

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Rails alone leave each row's VDD a separate well net, so the straps join
# them and carry the supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width $cladomo_rail_width -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $strap_width -pitch $strap_pitch \
  -offset $strap_offset
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
