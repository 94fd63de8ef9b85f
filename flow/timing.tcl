# Routed sequencer at one corner, 5% derate (pewmod/logic_flow.py sets the environment)
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty $::env(LIBERTY)"
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report

report_checks -path_delay max -format full_clock_expanded >> $::env(REPORT)
report_checks -path_delay min -format full_clock_expanded >> $::env(REPORT)
