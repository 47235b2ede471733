set report_file [open $::env(REPORTS_DIR)/hebsplit_signoff.txt w]

# SLACK PER CORNER
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
      error "no $check path at corner $corner"
    }
    set slack [get_property [lindex $paths 0] slack]
    puts $report_file [format "slack %s %s %.4f" $check $corner $slack]
  }
}

# ROUTING
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts $report_file "unrouted_nets $unrouted"
puts $report_file "antenna_violations [check_antennas -report_file $::env(REPORTS_DIR)/hebsplit_antennas.log]"

# LAUNCH DELAYS
# Clock-to-output of every plate line without the derate, for the spread that the flow bench checks.
set_timing_derate -early 1.0
set_timing_derate -late 1.0
foreach corner $::env(CORNERS) {
  set ports {}
  foreach port [get_ports {UP[*] DN[*]}] {
    lappend ports [get_full_name $port]
  }
  foreach port [lsort -dictionary $ports] {
    foreach edge {rise fall} {
      set paths [find_timing_paths -path_delay max -corner $corner -${edge}_to [get_ports $port]]
      if {[llength $paths] == 0} {
        error "no path to $port ($edge) at corner $corner"
      }
      set arrival [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
      puts $report_file [format "launch %s %s %s %.4f" $corner $port $edge $arrival]
    }
  }
}

close $report_file
