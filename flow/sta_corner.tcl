# One corner of the routed SAR in OpenSTA: that corner's Liberty alone, the routed netlist, its
# extracted parasitics and the design's SDC (clock, port budgets, 5 % derate, the clock gates'
# checks), clocks propagated.
# Environment: FLOW_LIB (Liberty), FLOW_RESULTS (the flow's results folder), FLOW_SDC.
# Prints "gate check PIN max|min SLACK" for each clock gate's enable pin (or "... missing" when
# no check reaches it), "worst slack max X" and "worst slack min Y" (ns) and, last,
# "sta_corner complete".
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design sar_cal
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach pin {u_clk_gate/A u_cmp_gate/B} {
  report_checks -path_delay min_max -to [get_pins $pin] -format full_clock_expanded -digits 3
  foreach mm {max min} {
    set ends [find_timing_paths -path_delay $mm -to [get_pins $pin]]
    if {[llength $ends] == 0} {
      puts "gate check $pin $mm missing"
    } else {
      puts [format "gate check %s %s %.3f" $pin $mm [get_property [lindex $ends 0] slack]]
    }
  }
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "sta_corner complete"
