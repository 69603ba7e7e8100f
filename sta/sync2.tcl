# Time the mapped sync2

# run one command, failing on any warning or error it prints
proc checked {command} {
  sta::redirect_string_begin
  set failed [catch {uplevel #0 $command} problem]
  set said [sta::redirect_string_end]
  if {$failed} {
    puts "sync2: $command: $problem"
    exit 1
  }
  if {[regexp -line {^.*(Warning|Error).*$} $said line]} {
    puts "sync2: $command: $line"
    exit 1
  }
  return $said
}

source sta/slacks.tcl

# list each endpoint's slack, max and min
proc endpoint_slacks {} {
  foreach delay {max min} {
    report_checks -path_delay $delay -format end -digits 6 -group_path_count 20 -endpoint_path_count 4 \
      -unique_paths_to_endpoint
  }
}

# read every written library
set libs [lsort [glob -nocomplain build/lib/*/*.lib]]
if {[llength $libs] == 0} {
  puts "sync2: no Liberty under build/lib"
  exit 1
}
foreach lib $libs {
  checked [list read_liberty $lib]
  puts "sync2: $lib read"
}

# read and link the mapped netlist
if {![file exists build/synth/sync2.v]} {
  puts "sync2: no build/synth/sync2.v, run make synth first"
  exit 1
}
checked {read_verilog build/synth/sync2.v}
checked {link_design sync2}
puts "sync2: build/synth/sync2.v linked"

file mkdir build/sta
foreach period {5 1} {
  set name [format "sync2_%gns" $period]
  puts "sync2: period $period ns"

  # constrain
  checked {read_sdc sta/sync2.sdc}

  # report every path through the latches
  set report ""
  foreach delay {max min} {
    append report [checked [list report_checks -path_delay $delay -fields {slew cap input_pins} -digits 4 \
                              -group_path_count 20 -endpoint_path_count 4 -unique_paths_to_endpoint]]
  }
  set paths [regexp -all -line {^Startpoint:} $report]
  if {$paths == 0} {
    puts "sync2: no path reported at $period ns"
    exit 1
  }
  set file [open build/sta/$name.rpt w]
  puts -nonewline $file $report
  close $file
  puts "sync2: $paths paths in build/sta/$name.rpt"

  # write the SDF and read it back
  set ends [checked {endpoint_slacks}]
  checked [list write_sdf -digits 6 build/sta/$name.sdf]
  checked [list read_sdf build/sta/$name.sdf]
  set annotated [checked {report_annotated_delay}]
  if {![regexp -line {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $annotated line total done missing] || $missing != 0} {
    puts "sync2: build/sta/$name.sdf leaves delay arcs unannotated"
    puts $annotated
    exit 1
  }

  # compare the annotated slacks with the calculated ones, both at six digits: an SDF delay
  # rounds by 5e-7 ns and a slack's report by as much, so a few arcs on a path stay within 3e-6
  set ends_sdf [checked {endpoint_slacks}]
  if {![same_slacks $ends $ends_sdf 3e-6]} {
    puts "sync2: the slacks from build/sta/$name.sdf differ from the calculated ones"
    puts $ends
    puts $ends_sdf
    exit 1
  }
  puts "sync2: build/sta/$name.sdf read back, $done of $total delay arcs annotated, slacks unchanged"

  # drop the annotations before the next period
  sta::remove_delay_slew_annotations
}
exit 0
