# Read foldscan's Liberty files

# find every written library, from the project's root
set libs [lsort [glob -nocomplain build/lib/*/*.lib]]
if {[llength $libs] == 0} {
  puts "read_libs: no Liberty under build/lib"
  exit 1
}

# read each, failing on any warning or error it prints
set failed 0
foreach lib $libs {
  sta::redirect_string_begin
  set read [catch {read_liberty $lib} problem]
  set said [sta::redirect_string_end]
  if {$read} {
    puts "read_libs: $lib: $problem"
    set failed 1
  } elseif {[regexp -line {^.*(Warning|Error).*$} $said line]} {
    puts "read_libs: $lib: $line"
    set failed 1
  } else {
    puts "read_libs: $lib read with no warning"
  }
}
exit $failed
