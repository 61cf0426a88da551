# After global routing (POST_GLOBAL_ROUTE_TCL of flow/config.mk), before the routed block is written.
# The stock flow's repair_antennas runs after its last repair_design, and each antenna diode it adds is one
# more load on its net: on ihp-sg13g2, whose Liberty sets a fanout limit of 8, a net of 6 loads took 4
# diodes and left the finish report with a max-fanout violation (docs/failures.md, Logic flow: fanout after
# antenna repair). Here the design is repaired once more where a limit is broken, as the stock flow does
# after global routing (repair_design, then detailed placement between an incremental global route), and
# the antennas checked again.
log_cmd estimate_parasitics -global_routing
set lavrel_fanout [sta::max_fanout_violation_count]
set lavrel_slew [sta::max_slew_violation_count]
set lavrel_cap [sta::max_capacitance_violation_count]
puts "lavrel post_grt: max fanout $lavrel_fanout, max slew $lavrel_slew, max capacitance $lavrel_cap violations after antenna repair"
if { $lavrel_fanout + $lavrel_slew + $lavrel_cap > 0 } {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  repair_design_helper
  log_cmd global_route -start_incremental
  log_cmd detailed_placement
  log_cmd global_route -end_incremental \
    -congestion_report_file $::env(REPORTS_DIR)/congestion_post_lavrel_repair.rpt
  check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_post_lavrel_repair.log
  log_cmd estimate_parasitics -global_routing
  puts "lavrel post_grt: after repair_design max fanout [sta::max_fanout_violation_count], max slew\
 [sta::max_slew_violation_count], max capacitance [sta::max_capacitance_violation_count] violations"
}
