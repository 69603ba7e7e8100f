# Endpoint slacks of two reports

# (group endpoint, slack) of each endpoint line in a report of report_checks -format end, sorted;
# none where a line that ends in (MET) or (VIOLATED) does not parse
proc slack_rows {report} {
  set group ""
  set rows {}
  foreach line [split $report "\n"] {
    if {[regexp {^(max_delay/setup|min_delay/hold) group (\S+)} $line -> kind clock]} {
      set group "$kind $clock"
    } elseif {[regexp {^(\S+ \(\S+\))\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((MET|VIOLATED)\)\s*$} \
                 $line -> endpoint required actual slack]} {
      lappend rows [list "$group $endpoint" $slack]
    } elseif {[regexp {\((MET|VIOLATED)\)\s*$} $line]} {
      return {}
    }
  }
  return [lsort -index 0 $rows]
}

# 1 where both reports list the same endpoints in each group and their slacks lie within tol
proc same_slacks {first second tol} {
  set a [slack_rows $first]
  set b [slack_rows $second]
  if {[llength $a] == 0 || [llength $a] != [llength $b]} {
    return 0
  }
  foreach x $a y $b {
    if {[lindex $x 0] ne [lindex $y 0] || abs([lindex $x 1] - [lindex $y 1]) > $tol} {
      return 0
    }
  }
  return 1
}
