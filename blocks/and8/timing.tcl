# ----------------------------------------------------------------------------
# timing.tcl    block slack, limits, CK checks and endpoints for blocktiming
# ----------------------------------------------------------------------------

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 2
    }
    return $::env($name)
}

proc ns {seconds} {
    return [format %.6f [expr {$seconds * 1e9}]]
}

proc edge {mark} {
    switch -- $mark {
        ^       { return rise }
        v       { return fall }
        default { error "unknown transition '$mark'" }
    }
}

# ----------------------------------------------------------------- inputs

# Every input comes from the environment, so one script serves both corners.
# CLADOMO_SPEF is left unset to time with the SDC's net loads alone.
set liberty [setting CLADOMO_LIBERTY]
set netlist [setting CLADOMO_NETLIST]
set design  [setting CLADOMO_DESIGN]
set sdc     [setting CLADOMO_SDC]
set corner  [setting CLADOMO_CORNER]
set spef    ""
if {[info exists ::env(CLADOMO_SPEF)]} {
    set spef $::env(CLADOMO_SPEF)
}

read_liberty $liberty
read_verilog $netlist
link_design $design
read_sdc $sdc
if {$spef ne ""} {
    read_spef $spef
}

puts "timing version=[sta::version] corner=$corner design=$design\
      spef=[expr {$spef eq "" ? "none" : "read"}]"

set clocks [all_clocks]
foreach clock $clocks {
    set waveform [$clock waveform]
    puts "clock name=[get_name $clock] period=[ns [$clock period]]\
          rise=[ns [lindex $waveform 0]] fall=[ns [lindex $waveform 1]]\
          propagated=[$clock is_propagated]"
}

# ----------------------------------------------------------------- paths

# One search for each end transition and launching clock edge, so that every
# line names the edge that launched it and a transition with no check shows
# up as unconstrained even where the other transition of the pin is checked.
# Pin arrival properties are read only after a search has timed the design,
# because OpenSTA 3.1.0 crashes on them before that.
set endpoints {}
foreach pin [sta::endpoints] {
    lappend endpoints [get_full_name $pin]
}
set endpoints [lsort -dictionary -unique $endpoints]
set path_count 0
set open {}

puts "section paths"
foreach name $endpoints {
    set pin [get_pins -quiet $name]
    if {$pin eq ""} {
        set pin [get_ports $name]
    }
    foreach analysis {max min} {
        foreach end_edge {rise fall} {
            set found 0
            foreach clock $clocks {
                foreach launch {rise fall} {
                    set ends [find_timing_paths -${launch}_from $clock -${end_edge}_to $pin\
                                  -path_delay $analysis -group_path_count 1 -endpoint_path_count 1]
                    foreach path_end $ends {
                        set found 1
                        incr path_count
                        set points [get_property $path_end points]
                        set start [get_property $path_end startpoint]
                        set capture [$path_end target_clk_edge]
                        set waveform [$clock waveform]
                        set launch_edge [lindex $waveform [expr {$launch eq "rise" ? 0 : 1}]]
                        if {[$path_end is_check]} {
                            set check cell
                        } elseif {[$path_end is_output_delay]} {
                            set check port
                        } else {
                            set check other
                        }
                        puts "path analysis=$analysis endpoint=$name edge=[edge [$path_end end_transition]]\
                              clock=[get_name $clock] launch=$launch launch_edge=[ns $launch_edge]\
                              startpoint=[get_full_name $start] start_edge=[edge [[lindex $points 0] edge]]\
                              arrival=[ns [$path_end data_arrival_time]]\
                              required=[ns [$path_end data_required_time]]\
                              slack=[ns [$path_end slack]]\
                              role=[string map {" " _} [$path_end check_role]] check=$check\
                              capture_clock=[get_name [$path_end target_clk]]\
                              capture=[edge [$capture transition]] capture_edge=[ns [$capture time]]\
                              capture_latency=[ns [$path_end target_clk_delay]]\
                              margin=[ns [$path_end margin]]"
                        if {![get_property $start is_port]} {
                            foreach clock_pin [get_pins -of_objects [get_cells -of_objects $start]] {
                                if {[get_property $clock_pin is_register_clock]} {
                                    puts "launch pin=[get_full_name $clock_pin] edge=$launch\
                                          arrival=[format %.6f [get_property $clock_pin arrival_${analysis}_$launch]]"
                                }
                            }
                        }
                        foreach point $points {
                            puts "point pin=[get_full_name [$point pin]] edge=[edge [$point edge]]\
                                  arrival=[ns [$point arrival]]"
                        }
                    }
                }
            }
            if {!$found} {
                lappend open "unconstrained analysis=$analysis endpoint=$name edge=$end_edge"
            }
        }
    }
}

puts "section unconstrained"
foreach line $open {
    puts $line
}

# ----------------------------------------------------------------- limits

puts "section limits"
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -digits 6 -verbose
foreach line [split [sta::redirect_string_end] "\n"] {
    puts "| $line"
}

# ----------------------------------------------------------------- CK checks

# Every CK pin of a domino cell is a register clock pin to OpenSTA. Each report
# asks for more lines than there are pins, so none is cut.
set clock_pins [all_registers -clock_pins]
set pin_count [expr {2 * [llength $clock_pins] + 1}]

puts "section pulse"
if {$clock_pins ne ""} {
    sta::redirect_string_begin
    report_check_types -min_pulse_width -digits 6 -max_count $pin_count
    foreach line [split [sta::redirect_string_end] "\n"] {
        puts "| $line"
    }
}

puts "section clock_pins"
set clock_nets {}
foreach pin $clock_pins {
    set net [get_full_name [get_nets -of_objects $pin]]
    puts "clock_pin pin=[get_full_name $pin] net=$net"
    lappend clock_nets $net
}

puts "section clock_slew"
foreach net [lsort -unique $clock_nets] {
    sta::redirect_string_begin
    report_check_types -max_slew -verbose -digits 6 -net $net\
        -max_count [expr {[llength [get_pins -of_objects [get_nets $net]]] + 1}]
    foreach line [split [sta::redirect_string_end] "\n"] {
        puts "| $line"
    }
}

# The clock-path slew caps are read back as OpenSTA holds them, from its own
# SDC writer, because no command reports them.
puts "section clock_caps"
set written [file join [pwd] "$corner.sdc"]
write_sdc -digits 6 $written
set channel [open $written]
foreach line [split [read $channel] "\n"] {
    if {[string match "set_max_transition -clock_path *" $line]} {
        puts "| $line"
    }
}
close $channel

# Without a SPEF every driver is unannotated, so the check applies only when
# one was read.
puts "section annotation"
if {$spef eq ""} {
    puts "none"
} else {
    # get_nets gives the string NULL for a pin left open, not an empty list
    foreach pin [get_pins -quiet -hierarchical *] {
        set net [get_nets -quiet -of_objects $pin]
        if {[get_property $pin direction] eq "output" && ($net eq "" || $net eq "NULL")} {
            puts "floating pin=[get_full_name $pin]"
        }
    }
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    foreach line [split [sta::redirect_string_end] "\n"] {
        puts "| $line"
    }
}

puts "finished endpoints=[llength $endpoints] paths=$path_count"
