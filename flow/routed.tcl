# Routed decimator with its parasitics at one Liberty corner, shared by timing.tcl and power.tcl

foreach name {ODB SPEF SDC LIBERTY} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "[file tail [info script]]: $name is not a readable file"
    exit 1
  }
}

read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
