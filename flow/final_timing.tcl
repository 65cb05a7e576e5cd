# Corner slacks and constraint check of the routed controller

set reports $::env(REPORTS_DIR)

# Report what leaves a path unconstrained
check_setup -verbose > $reports/6_check_setup.rpt

# Write the worst setup and hold slack of each corner
set out [open $reports/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set paths [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack -group_path_count 1]
    if {![llength $paths]} { error "no $check path at corner $corner" }
    puts $out "$check $corner [sta::format_time [[lindex $paths 0] slack] 4]"
  }
}
close $out
puts "corner slacks written to $reports/6_corner_slack.rpt"
