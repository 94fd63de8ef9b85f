# Routed sequencer with fill: antenna and placement checks (pewmod/logic_flow.py sets the environment)
read_db $::env(RESULTS)/6_final.odb

set antenna_nets [check_antennas -report_file $::env(ANTENNA_REPORT)]

# check_placement stops with DPL-0033 on any failure; the failures are then in its marker file
if {[catch {check_placement -verbose -report_file_name $::env(PLACEMENT_MARKERS)} message]} {
  set placement failed
} else {
  set placement passed
}

set report [open $::env(REPORT) w]
puts $report "antenna_nets $antenna_nets"
puts $report "placement_check $placement"
close $report
