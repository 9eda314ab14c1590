* First integrator: ota1 with Rin, Rd1, C1 and the resonator T network
.include ota1.spice
.include integrator1_rc.spice

.subckt integrator1 vdd vss inp inn outp outn dacp dacn resp resn vbn vbp vcm

* Summing nodes: sn is the OTA's inverting input, sp its non-inverting one
xota vdd vss sp sn outp outn vbn vbp vcm ota1
xrc vss inp inn dacp dacn resp resn sp sn outp outn integrator1_rc
.ends integrator1
