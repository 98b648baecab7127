# ----------------------------------------------------------------------------
# inverter_load.tcl    clINV_2 delay into clDAND2 A, max analysis
# ----------------------------------------------------------------------------

# The Liberty file and the input slew in ns are given by the environment
# (CLADOMO_LIBERTY, CLADOMO_SLEW_NS). No wire load and no parasitics are read,
# so the net load is u2/A alone.
set here [file dirname [info script]]

read_liberty $::env(CLADOMO_LIBERTY)
read_verilog [file join $here inverter_load.v]
link_design inverter_load

set_cmd_units -time ns -capacitance pF
set_input_transition $::env(CLADOMO_SLEW_NS) [get_ports data]

report_dcalc -from u1/A -to u1/Y -max -digits 6
