# WORST SLACK OF EACH CORNER
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [sta::worst_slack -corner $corner $side]
    if {abs($slack) > 1e6} { set slack none }
    puts $report "$corner $name $slack"
  }
}

# UNCONSTRAINED ENDPOINTS
set count 0
foreach warning [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  incr count [expr {[llength $warning] - 1}]
}
puts $report "unconstrained_endpoints $count"
close $report
