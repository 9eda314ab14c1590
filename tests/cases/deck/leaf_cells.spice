* Stand-ins for the modulator's leaf cells, as the cell netlist lists them
.subckt bias vdd vss vrefp vrefn vbn vbp vcm
.ends bias
.subckt ota1_core vdd vss inp inn outp outn vbn vbp vcm sense gate ocm cmin
.ends ota1_core
.subckt ota2_core vdd vss inp inn outp outn vbn vbp vcm sense gate ocm cmin
.ends ota2_core
.subckt comparator vdd vss inp inn clk q qb
.ends comparator
.subckt rto_dac vdd vss vrefp vrefn phi q qb dacp dacn
.ends rto_dac
.subckt level_shifter vdd vdig vss in inb out
.ends level_shifter
.subckt integrator1_rc vss inp inn dacp dacn resp resn sp sn outp outn
.ends integrator1_rc
.subckt integrator2_rc vss inp inn dacp dacn sp sn outp outn
.ends integrator2_rc
