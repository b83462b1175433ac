# Stage timing of every driver, net and receiver by OpenSTA's own delay calculator
read_liberty $env(ESKER_LIBERTY)
read_verilog top.v
link_design top
read_spef stage.spef

# print each input slew's times on both output edges of every stage
foreach slew $env(ESKER_SLEWS) {
    set_input_transition $slew [get_ports in]
    report_checks -unconstrained > /dev/null
    foreach {name driver receiver} $env(ESKER_STAGES) {
        foreach edge {rise fall} {
            set out [get_pins $driver]
            set load [get_pins $receiver]
            puts [format "stage %s %s %s driver_delay %s driver_slew %s stage_delay %s receiver_slew %s" \
                $slew $name $edge [get_property $out arrival_max_$edge] [get_property $out slew_max_$edge] \
                [get_property $load arrival_max_$edge] [get_property $load slew_max_$edge]]
        }
    }
}
exit 0
