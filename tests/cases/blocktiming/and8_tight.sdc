# ----------------------------------------------------------------------------
# and8_tight.sdc    and8 constraints that break every check
# ----------------------------------------------------------------------------

# A 0.3 ns period leaves the evaluate chain and each level too little of its
# phase, a negative minimum output delay moves the precharge check past the
# data, and 200 fF on Y breaks the slew and capacitance limits. A CK low of
# 50 ps is shorter than any precharge, and a 300 ps CK slew passes the CK slew
# limit and the clock-path cap.
create_clock -name CK -period 0.30 -waveform {0 0.25} [get_ports CK]
set_propagated_clock [get_clocks CK]
set_input_transition 0.30 [get_ports CK]
set_max_transition -clock_path 0.174 [get_clocks CK]

set_input_delay -clock CK -clock_fall 0.01 [get_ports {A[*]}]
set_input_transition 0.10 [get_ports {A[*]}]
set_output_delay -clock CK -clock_fall -max  0.05 [get_ports {Y YN}]
set_output_delay -clock CK -clock_fall -min -0.70 [get_ports {Y YN}]
set_load 0.005 [get_ports YN]
set_load 0.200 [get_ports Y]
