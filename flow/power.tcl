# Routed decimator in power-down at the typical Liberty: pd high and the bit at 0, so
# every register holds and only clk_dig and its tree toggle

foreach name {ODB SPEF SDC LIBERTY VDIG} {
  if {![info exists ::env($name)]} {
    puts stderr "power.tcl: $name is not set"
    exit 1
  }
}
foreach name {ODB SPEF SDC LIBERTY} {
  if {![file readable $::env($name)]} {
    puts stderr "power.tcl: $::env($name) is not a readable file"
    exit 1
  }
}

read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

set_power_activity -input -activity 0
set_power_activity -input_ports pd -activity 0 -duty 1
report_power -digits 6

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "pd_clock_ua = [format %.4f [expr {1e6 * $total / $::env(VDIG)}]]"
exit 0
