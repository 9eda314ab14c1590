# Routed decimator at one Liberty corner, with the 5 % derate

source [file join [file dirname [info script]] routed.tcl]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[llength [all_clocks]] != 1} {
  puts stderr "timing.tcl: expected one clock, found [llength [all_clocks]]"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "antenna_violations = [check_antennas]"
exit 0
