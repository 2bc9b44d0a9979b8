# flops.v behind a Liberty file, with our SPEF read and our Tcl sourced where given;
# prints the pi and Elmore values that OpenSTA holds for every driver, in SI units
read_liberty $env(CHECK_LIBERTY)
read_verilog $env(CHECK_VERILOG)
link_design flops
if {$env(CHECK_SPEF) ne ""} {
  read_spef $env(CHECK_SPEF)
}
if {$env(CHECK_TCL) ne ""} {
  source $env(CHECK_TCL)
}
report_parasitic_annotation -report_unannotated

foreach net [get_nets *] {
  set name [get_full_name $net]
  foreach driver [sta::net_driver_pins $net] {
    foreach rf {rise fall} {
      puts "pi|$name|$rf|[sta::find_pi_elmore $driver $rf max]"
      foreach load [sta::net_load_pins $net] {
        puts "elmore|$name|$rf|[get_full_name $load]|[sta::find_elmore $driver $load $rf max]"
      }
    }
  }
}
puts "checked"
