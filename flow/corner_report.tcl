# Worst slacks at each corner and the route's violation counts, for mtmeas.flow
set report_file $::env(REPORTS_DIR)/6_corners.rpt
set out [open $report_file w]

# Detailed-route markers
set drc_file $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_file] } {
  error "no detailed-route report $drc_file"
}
set drc_in [open $drc_file r]
set markers 0
while { [gets $drc_in line] >= 0 } {
  if { [string match "violation type:*" [string trim $line]] } {
    incr markers
  }
}
close $drc_in

# Count at the detailed router's last iteration
set route_log $::env(LOG_DIR)/5_2_route.log
if { ![file exists $route_log] } {
  error "no detailed-route log $route_log"
}
set log_in [open $route_log r]
set router_count ""
while { [gets $log_in line] >= 0 } {
  if { [regexp {DRT-0199\]\s+Number of violations = (\d+)} $line -> count] } {
    set router_count $count
  }
}
close $log_in
if { $router_count eq "" } {
  error "no violation count in $route_log"
}

puts $out "== route"
puts $out "drc_markers $markers"
puts $out "router_violations $router_count"
puts $out "antenna_nets [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getITermCount] + [$net getBTermCount] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $out "unrouted_nets $unrouted"

# Worst slack of every path group at each corner, the derate in the SDC included
foreach corner $::env(CORNERS) {
  puts $out "== setup $corner"
  puts $out "worst_slack_ns [format %.4f [worst_slack -max -corner $corner]]"
  puts $out "== hold $corner"
  puts $out "worst_slack_ns [format %.4f [worst_slack -min -corner $corner]]"
}
close $out
puts "corner report written to $report_file"
