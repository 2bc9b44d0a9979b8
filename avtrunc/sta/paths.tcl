# Whole-path timing of a mapped design, with marker lines (@paths ...) around every report

foreach file $liberty_files {
    read_liberty $file
}
set_cmd_units -time ns -capacitance pF -resistance kOhm
read_verilog $netlist
link_design $top

foreach {port transition} $transitions {
    set_input_transition $transition [get_ports $port]
}
foreach {port value} $cases {
    set_case_analysis $value [get_ports $port]
}
if {$calculator ne ""} {
    set_delay_calculator $calculator
}

# Every parasitic goes in before the first report, because OpenSTA 3.1.0 keeps the delays
# it has computed and ignores a later sta::set_pi_model.
puts "@paths parasitics"
foreach file $spef_files {
    if {$reduce} {
        read_spef -reduce $file
    } else {
        read_spef $file
    }
}
foreach file $tcl_files {
    source $file
}

# Units come after the sourced files, in case one of them sets its own
puts "@paths units"
report_units

foreach pin $pins {
    puts "@paths arrival $pin"
    report_arrival -digits 6 [get_pins $pin]
}
foreach pin $pins {
    puts "@paths slew $pin"
    report_slews -digits 6 [get_pins $pin]
}
foreach {from to} $arcs {
    puts "@paths dcalc $from $to"
    report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 6
}

# OpenSTA extrapolates past the last table index without a warning, so the limits are checked
puts "@paths limits"
report_check_types -max_slew -max_capacitance -violators -digits 6
puts "@paths end"
