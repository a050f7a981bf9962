# ONE CORNER
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# SLACK
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"

# UNCONSTRAINED ENDPOINTS
# check_setup prints nothing when every endpoint is constrained, and a warning with the count
# otherwise; anything else it prints fails the bench.
sta::redirect_string_begin
check_setup -unconstrained_endpoints -verbose
set report [string trim [sta::redirect_string_end]]
if {$report eq ""} {
  set unconstrained 0
} elseif {![regexp {There (?:are|is) (\d+) unconstrained endpoints?\.} $report -> unconstrained]} {
  puts stderr "error: unexpected check_setup report: $report"
  exit 1
}
puts "unconstrained_endpoints = $unconstrained"
if {$report ne ""} { puts $report }

# CELL AREA
# Fill cells are left out, so the figure is the logic, clock tree and buffers alone.
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {![$master isFiller]} {
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
puts "area_um2 = [format %.1f [expr {$area / $units / $units}]]"
