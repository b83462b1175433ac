# Driver and wire timing of one net from one SPEF file
read_liberty $env(ESKER_LIBERTY)
read_verilog $env(ESKER_VERILOG)
link_design top
read_spef $env(ESKER_SPEF)

# pi and Elmore given by command set both transitions, where an *R_NET sets the rise only
if {[info exists env(ESKER_PI)] && $env(ESKER_PI) ne ""} {
    lassign $env(ESKER_PI) near resistance far elmore
    sta::set_pi_model driver/Y $near $resistance $far
    sta::set_elmore driver/Y load/A $elmore
}

# print each input slew's times on both output edges
foreach slew $env(ESKER_SLEWS) {
    set_input_transition $slew [get_ports in]
    report_checks -unconstrained > /dev/null
    foreach edge {rise fall} {
        set driver [get_pins driver/Y]
        set load [get_pins load/A]
        set start [get_property $driver arrival_max_$edge]
        set end [get_property $load arrival_max_$edge]
        puts [format "timing %s %s driver_delay %s driver_slew %s wire_delay %.9g load_slew %s" $slew $edge \
            $start [get_property $driver slew_max_$edge] [expr {$end - $start}] [get_property $load slew_max_$edge]]
    }
}
exit 0
