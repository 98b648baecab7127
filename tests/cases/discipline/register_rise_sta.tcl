# ----------------------------------------------------------------------------
# register_rise_sta.tcl    OpenSTA checks into u_l1_0/A of register_rise.v
# ----------------------------------------------------------------------------

proc ns {seconds} {
    return [format %.4f [expr {$seconds * 1e9}]]
}

proc edge {mark} {
    switch -- $mark {
        ^       { return rise }
        v       { return fall }
        default { error "unknown transition '$mark'" }
    }
}

# inputs
read_liberty $::env(CLADOMO_KIT_LIBERTY)
read_liberty $::env(CLADOMO_LIBERTY)
read_verilog $::env(CLADOMO_NETLIST)
link_design and8
read_sdc $::env(CLADOMO_SDC)

# every check ending at the data pin
set pin [get_pins u_l1_0/A]
foreach analysis {max min} {
    foreach end_edge {rise fall} {
        set ends [find_timing_paths -path_delay $analysis -${end_edge}_to $pin \
                      -group_path_count 10 -endpoint_path_count 10]
        if {[llength $ends] == 0} {
            puts "path analysis=$analysis edge=$end_edge none"
        }
        foreach path_end $ends {
            set capture [$path_end target_clk_edge]
            puts "path analysis=$analysis edge=$end_edge\
                  startpoint=[get_full_name [get_property $path_end startpoint]]\
                  role=[string map {" " _} [$path_end check_role]]\
                  arrival=[ns [$path_end data_arrival_time]]\
                  required=[ns [$path_end data_required_time]]\
                  slack=[ns [$path_end slack]]\
                  capture=[edge [$capture transition]]"
        }
    }
}

# violators of every check type
sta::redirect_string_begin
report_check_types -violators -digits 4
foreach line [split [sta::redirect_string_end] "\n"] {
    puts "| $line"
}
puts "finished"
