* Second-order return-to-open modulator
.include bias.spice
.include integrator1.spice
.include integrator2.spice
.include comparator.spice
.include rto_dac.spice
.include level_shifter.spice

.subckt sdm vdd vdig vss inp inn vrefp vrefn clk phi pd bit

xbias vdd vss vrefp vrefn pd vbn vbp vcm bias

* The first DAC is crossed so that a 1 subtracts from a positive input, and the
* resonator is crossed so that v2 feeds back with negative sign
xint1 vdd vss inp inn v1p v1n d1n d1p v2n v2p vbn vbp vcm integrator1
xint2 vdd vss v1p v1n v2p v2n d2p d2n vbn vbp vcm integrator2
xcmp vdd vss v2p v2n clk pd q qb comparator
xdac1 vdd vss vrefp vrefn phi pd q qb d1p d1n rto_dac
xdac2 vdd vss vrefp vrefn phi pd q qb d2p d2n rto_dac
xshift vdd vdig vss q qb bit level_shifter

* Wire estimates: bit lines to both DACs and the shifter, DAC lines to their resistors
cwq q vss 10f
cwqb qb vss 10f
cwd1p d1p vss 5f
cwd1n d1n vss 5f
cwd2p d2p vss 5f
cwd2n d2n vss 5f
.ends sdm
