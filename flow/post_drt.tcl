# After detailed routing and the stock flow's antenna repair (POST_DETAIL_ROUTE_TCL of flow/config.mk),
# before the routed block is written. The antenna repair after detailed routing adds diodes, and each is one
# more load on its net: in the flow run of commit ed47deb it put 4 on a reset-tree net that already had the
# Liberty's 8 loads (docs/failures.md, Logic flow: fanout after antenna repair). The global routes showed no
# antenna violation even with an 80 % margin on the ratios, so nothing before detailed routing foresees
# them. Here, where a limit is broken, the design is repaired as the stock flow repairs it after global
# routing (repair_design, detailed placement between an incremental global route), routed again (the
# detailed router's incremental pass, with the stock flow's arguments), and its antennas checked and
# repaired as the stock flow does. OpenSTA's violation counts crash in a session where no check report has
# run yet (signal 11 in CheckFanouts, met here): report_check_types runs first.
log_cmd estimate_parasitics -placement
report_check_types -max_slew -max_capacitance -max_fanout -violators
set lavrel_drv [expr {[sta::max_fanout_violation_count] + [sta::max_slew_violation_count] +
                      [sta::max_capacitance_violation_count]}]
puts "lavrel post_drt: $lavrel_drv max fanout, slew and capacitance violations after the antenna repair"
if { $lavrel_drv > 0 } {
  source $::env(FASTROUTE_TCL)
  log_cmd global_route -start_incremental
  repair_design_helper
  log_cmd detailed_placement
  log_cmd global_route -end_incremental \
    -congestion_report_file $::env(REPORTS_DIR)/congestion_post_lavrel_drt_repair.rpt
  log_cmd detailed_route {*}$all_args
  set lavrel_iter 0
  while { [check_antennas] && $lavrel_iter < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
    repair_antennas
    detailed_route {*}$all_args
    incr lavrel_iter
  }
  log_cmd estimate_parasitics -placement
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "lavrel post_drt: after the repair [sta::max_fanout_violation_count] max fanout,\
 [sta::max_slew_violation_count] max slew, [sta::max_capacitance_violation_count] max capacitance violations"
}
