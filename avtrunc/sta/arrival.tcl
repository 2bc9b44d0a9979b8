# Arrival at driver pins of a mapped design, with whatever parasitics are given

read_liberty $liberty
set_cmd_units -time ns -capacitance pF -resistance kOhm
read_verilog $netlist
link_design $top
read_sdc $constraints

# Parasitics and loads go in before the first report, because OpenSTA 3.1.0 keeps its
# delays after sta::set_pi_model and would report the old ones.
foreach file $spef_files {
    read_spef $file
}
foreach file $tcl_files {
    source $file
}
foreach {net load} $whole_loads {
    set_load -subtract_pin_load $load [get_nets $net]
}
foreach {net load} $added_loads {
    set_load $load [get_nets $net]
}

report_parasitic_annotation
foreach pin $pins {
    puts "arrival at $pin"
    report_arrival -digits 6 [get_pins $pin]
}
