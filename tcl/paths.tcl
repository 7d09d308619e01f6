# One timed path in OpenSTA, with its inputs set by the driver script that sources it

read_liberty $liberty_file
read_verilog $verilog_file
link_design $top_module
if {$spef_file ne ""} {
    read_spef $spef_file
}

# Preset and clear arcs
# OpenSTA keeps a latch's preset and clear arcs out of the timing graph unless told, and a path
# through an RS latch runs on nothing else.
set sta_preset_clear_arcs_enabled 1

# SI to command units
# set_load and set_input_transition take the first library's units, so scale from what OpenSTA
# read rather than from a fixed pF and ns.
set time_unit [format %.6g [sta::unit_scale time]]
set cap_unit [format %.6g [sta::unit_scale capacitance]]
puts "units: time $time_unit s, capacitance $cap_unit F"

foreach {port farads} $port_loads {
    set pin_load [expr {$farads / $cap_unit}]
    set_load $pin_load [get_ports $port]
    puts "set_load $pin_load $port"
}

set runs [open $run_list w]
puts $runs "units $time_unit $cap_unit"

set index 0
foreach slew $input_slews {
    set transition [expr {$slew / $time_unit}]
    set_input_transition $transition [get_ports $input_port]
    puts "set_input_transition $transition $input_port"

    foreach edge $input_edges {
        set report ${top_module}_slew${index}_$edge
        report_checks -unconstrained -${edge}_from [get_ports $input_port] \
            -to [get_ports $endpoint_port] -format json > $report.json
        report_checks -unconstrained -${edge}_from [get_ports $input_port] \
            -to [get_ports $endpoint_port] -fields {input_pins slew} -digits 6 > $report.txt
        puts $runs "path $slew $edge $report.json $report.txt"
    }

    # Design rules at this slew
    set limits ${top_module}_slew${index}_limits.txt
    report_check_types -max_slew -max_capacitance -violators -digits 4 > $limits
    puts $runs "limits $slew $limits"

    # Delays at this slew
    # Every slew gets its own file, since each input transition moves every delay downstream.
    set sdf_file ${top_module}_slew$index.sdf
    write_sdf -digits 6 -no_timestamp $sdf_file
    puts $runs "sdf $slew $sdf_file"
    incr index
}
close $runs
