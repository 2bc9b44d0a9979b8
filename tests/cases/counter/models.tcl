# The counter behind our reduced SPEF and its Tcl file: the parasitic model that OpenSTA holds at
# every net's driver, read before any delay is reported

read_liberty $liberty
read_verilog $netlist
link_design $top
read_spef $spef
source $tcl

report_parasitic_annotation -report_unannotated
foreach net [get_nets *] {
    foreach driver [sta::net_driver_pins $net] {
        foreach rf {rise fall} {
            foreach corner {min max} {
                puts "pi|[get_full_name $net]|[get_full_name $driver]|$rf|$corner|[sta::find_pi_elmore $driver $rf $corner]"
            }
        }
    }
}
puts "models checked"
