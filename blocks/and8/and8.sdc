# ----------------------------------------------------------------------------
# and8.sdc    CK period and port delays of the and8 block
# ----------------------------------------------------------------------------

set period         1.50
set port_slew      0.02
set data_slew      0.10
set in_delay       0.20
set out_delay      0.10
set out_load       0.005
set ck_slew_limit  0.174

# clock
create_clock -name CK -period $period [get_ports CK]
set_propagated_clock [get_clocks CK]
set_input_transition $port_slew [get_ports CK]

# The cap is the library's CK slew limit, the max_transition of clDAND2's CK.
# OpenSTA 3.1 accepts it but applies it to no pin of a propagated clock, so
# blocktiming compares it with the slew at each CK pin.
set_max_transition -clock_path $ck_slew_limit [get_clocks CK]

# Data enter during precharge, so they are launched at the CK fall, and the
# outputs are taken at the next CK fall, when precharge starts again.
set inputs [get_ports {A[*]}]
set_input_delay  -clock CK -clock_fall $in_delay  $inputs
set_input_transition $data_slew $inputs
set_output_delay -clock CK -clock_fall $out_delay [get_ports {Y YN}]
set_load $out_load [get_ports {Y YN}]
