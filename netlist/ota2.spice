* Second-integrator OTA: ota2_core with both common-mode loops closed
.include ota2_core.spice

.subckt ota2 vdd vss inp inn outp outn vbn vbp vcm
xcore vdd vss inp inn outp outn vbn vbp vcm cm1 cm1 ocm ocm ota2_core
.ends ota2
