# ----------------------------------------------------------------------------
# discipline.tcl    netlist and SDC records for the discipline check
# ----------------------------------------------------------------------------

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "discipline.tcl: $name is not set"
        exit 2
    }
    return $::env($name)
}

proc net_name {net} {
    if {$net eq "" || $net eq "NULL"} {
        return ""
    }
    return [get_full_name $net]
}

proc record {args} {
    puts [join $args "\t"]
}

# ----------------------------------------------------------------- inputs

foreach liberty [split [setting CLADOMO_LIBERTY] "\n"] {
    read_liberty $liberty
}
set netlist [setting CLADOMO_NETLIST]
read_verilog $netlist

# OpenSTA cannot list the modules it has read, so without a design name the
# netlist must declare exactly one, and that one is linked.
set design ""
if {[info exists ::env(CLADOMO_DESIGN)]} {
    set design $::env(CLADOMO_DESIGN)
}
if {$design eq ""} {
    set channel [open $netlist]
    set modules [regexp -all -inline -line {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} [read $channel]]
    close $channel
    if {[llength $modules] != 2} {
        puts "Error: $netlist declares [expr {[llength $modules] / 2}] modules, so --design must name the top one"
        exit 1
    }
    set design [lindex $modules 1]
}
link_design -no_black_boxes $design

# ----------------------------------------------------------------- netlist

# The constant of each pin is taken before the SDC is read, so that only the
# netlist's own constants show and no set_case_analysis or set_logic_one.
set top [sta::top_instance]
set ports [$top pin_iterator]
while {[$ports has_next]} {
    set port [$ports next]
    record port [get_full_name $port] [get_property $port direction] [net_name [[$port term] net]]
}
$ports finish

foreach instance [get_cells *] {
    set name [get_full_name $instance]
    record instance $name [get_property $instance ref_name]
    foreach pin [get_pins -of_objects $instance] {
        record pin $name [get_name $pin] [get_property $pin direction] [net_name [$pin net]] \
            [sta::pin_sim_logic_value $pin]
    }
}

# ----------------------------------------------------------------- SDC

read_sdc [setting CLADOMO_SDC]
set written [file join [pwd] discipline.sdc]
write_sdc -no_timestamp $written
set channel [open $written]
foreach line [split [read $channel] "\n"] {
    record sdc $line
}
close $channel

record end
