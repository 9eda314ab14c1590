# Routed decimator in power-down at the typical Liberty: pd high and the bit at 0, so
# every register holds and only clk_dig and its tree toggle

if {![info exists ::env(VDIG)]} {
  puts stderr "power.tcl: VDIG is not set"
  exit 1
}
source [file join [file dirname [info script]] routed.tcl]

set_power_activity -input -activity 0
set_power_activity -input_ports pd -activity 0 -duty 1
report_power -digits 6

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "pd_clock_ua = [format %.4f [expr {1e6 * $total / $::env(VDIG)}]]"
exit 0
