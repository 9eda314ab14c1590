* First-integrator OTA: ota1_core with both common-mode loops closed
.include ota1_core.spice

.subckt ota1 vdd vss inp inn outp outn vbn vbp vcm
xcore vdd vss inp inn outp outn vbn vbp vcm cm1 cm1 ocm ocm ota1_core
.ends ota1
