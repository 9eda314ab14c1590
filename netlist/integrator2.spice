* Second integrator: ota2 with R2, Rd2 and C2
.include ota2.spice
.include integrator2_rc.spice

.subckt integrator2 vdd vss inp inn outp outn dacp dacn vbn vbp vcm

* Summing nodes: sn is the OTA's inverting input, sp its non-inverting one
xota vdd vss sp sn outp outn vbn vbp vcm ota2
xrc vss inp inn dacp dacn sp sn outp outn integrator2_rc
.ends integrator2
