set liberty $::env(FLOW_LIBERTY)
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics that the final stage extracted from the routed wires
read_spef $::env(FLOW_RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# an empty path set reads as a huge slack, so anything beyond a period is an error
set period [get_property [get_clocks clk] period]
set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [worst_slack -corner $corner -max]
  set corner_hold [worst_slack -corner $corner -min]
  foreach slack [list $corner_setup $corner_hold] {
    if {![string is double -strict $slack] || abs($slack) >= $period} {
      error "no timed path at the $corner corner (slack $slack)"
    }
  }
  puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $corner_setup $corner_hold]
  lappend setup $corner_setup
  lappend hold $corner_hold
}

# violations of the detailed router, from its markers in the database and its metrics
set markers -1
foreach category [[ord::get_db_block] getMarkerCategories] {
  if {[$category getName] eq "DRC"} {
    set markers [$category getMarkerCount]
  }
}
set metrics [open $::env(FLOW_LOGS)/5_2_route.json]
set text [read $metrics]
close $metrics
if {$markers < 0 || ![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $text -> reported]} {
  error "no violation count from the detailed router"
}
puts "detailed route: $markers markers, $reported violations reported"

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = [expr {max($markers, $reported)}]"
