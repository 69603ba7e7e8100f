# Each timed path of sync2, one endpoint and edge at a time

# the caller sets period (ns), netlist and out (a file) before sourcing this
foreach lib [lsort [glob -nocomplain build/lib/*/*.lib]] {
  read_liberty $lib
}
read_verilog $netlist
link_design sync2
read_sdc sta/sync2.sdc

# list the endpoints: every latch D pin and every output port
set ends {}
foreach pin [get_pins -hierarchical */D] {
  lappend ends [get_full_name $pin]
}
foreach port [get_ports -filter "direction == output"] {
  lappend ends [get_full_name $port]
}

# write each endpoint's worst path to it, rising and falling, as JSON
set file [open $out w]
foreach end $ends {
  foreach edge {rise fall} {
    puts $file "# $end $edge"
    if {[llength [get_pins -quiet $end]]} {
      set target [get_pins $end]
    } else {
      set target [get_ports $end]
    }
    sta::redirect_string_begin
    report_checks -path_delay max -${edge}_to $target -format json -digits 6
    puts $file [sta::redirect_string_end]
  }
}
close $file
