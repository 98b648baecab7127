# ----------------------------------------------------------------------------
# and8_tight.sdc    and8 constraints that break every check
# ----------------------------------------------------------------------------

# A 0.5 ns period leaves the evaluate chain too little of its phase, a
# negative minimum output delay moves the precharge check past the data, and
# 200 fF on Y breaks the slew and capacitance limits.
create_clock -name CK -period 0.50 [get_ports CK]
set_propagated_clock [get_clocks CK]
set_input_transition 0.02 [get_ports CK]

set_input_delay -clock CK -clock_fall 0.05 [get_ports {A[*]}]
set_input_transition 0.10 [get_ports {A[*]}]
set_output_delay -clock CK -clock_fall -max  0.05 [get_ports {Y YN}]
set_output_delay -clock CK -clock_fall -min -0.70 [get_ports {Y YN}]
set_load 0.005 [get_ports YN]
set_load 0.200 [get_ports Y]
