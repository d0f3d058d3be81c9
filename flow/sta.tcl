# routed sequencer timed at one corner, its wires as extracted by the flow
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RAKEZOOM_FLOW)/constraint.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# counts of the electrical checks, which the bench adds into one figure
puts "violations max_slew [sta::max_slew_violation_count]"
puts "violations max_capacitance [sta::max_capacitance_violation_count]"
puts "violations max_fanout [sta::max_fanout_violation_count]"
