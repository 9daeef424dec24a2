# SLACK BY CORNER
# The stock final report gives the worst slack over both corners only, so
# each corner's own slack and worst paths are written here from the routed
# and extracted design.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report_file w]

proc section { report_file title } {
  set stream [open $report_file a]
  puts $stream "\n=========================================================================="
  puts $stream $title
  puts $stream "--------------------------------------------------------------------------"
  close $stream
}

section $report_file "report_parasitic_annotation"
report_parasitic_annotation -report_unannotated >> $report_file

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    section $report_file "$corner report_checks -path_delay $delay slack"
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report_file
  }
}

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    section $report_file "$corner report_checks -path_delay $delay paths"
    report_checks -scenes $corner -path_delay $delay -group_path_count 3 -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 >> $report_file
  }
}

# CROSSINGS
# Worst setup slack of every bounded crossing, or none where the STA finds no
# path, which the bench takes as a failure.
source $::env(CROSSINGS_TCL)
foreach corner $::env(CORNERS) {
  section $report_file "$corner crossing slack"
  set stream [open $report_file a]
  foreach crossing $crossings {
    lassign $crossing name launch kind endpoints
    set paths [find_timing_paths -scenes $corner -path_delay max -from [get_clocks $launch] \
      -to [get_$kind $endpoints]]
    if {[llength $paths] == 0} {
      puts $stream "$name none"
    } else {
      puts $stream [format "%s %.4f" $name [get_property [lindex $paths 0] slack]]
    }
  }
  close $stream
}

# Endpoints of paths between two clocks that no crossing bound covers. Such a
# path is timed as if the clocks were synchronous, so the bench fails on any.
section $report_file "unbounded crossings"
set unbounded {}
foreach launch [all_clocks] {
  foreach capture [all_clocks] {
    if {$launch == $capture} {
      continue
    }
    foreach path [find_timing_paths -path_delay max -from $launch -to $capture -group_path_count 1000 \
        -endpoint_path_count 1] {
      if {![$path is_path_delay]} {
        lappend unbounded "[get_name $launch] [get_name $capture] [get_full_name [$path pin]]"
      }
    }
  }
}
set stream [open $report_file a]
puts $stream "count [llength $unbounded]"
foreach line $unbounded {
  puts $stream $line
}
close $stream
