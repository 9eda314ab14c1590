Whole modulator at +0.25 FS with supplies and references ramped over 200 us
.include ../netlist/sdm.spice

.param ts=781.25n
.param tramp=200u
.param cycles=554
.param vin=0.125
.param vicm=0.45

* Supply and references, ramped together from 0 V
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 2
vrefp_source refp 0 pwl(0 0 {tramp} {vrefp})
rrefp refp vrefp 20
vrefn_source refn 0 pwl(0 0 {tramp} {vrefn})
rrefn refn vrefn 20

* Digital supply for the shifter, ramped with vdd
vdig_source digital 0 pwl(0 0 {tramp} {vdig})
rdig digital vdig 2

* Clock phases from t=0, their high level following the vdd ramp, 2 ns edges through 500 ohm
vclk_phase clk_phase 0 pulse(0 1 0 2n 2n {ts/2-2n} {ts})
bclk clk_source 0 v=v(supply)*v(clk_phase)
rclk clk_source clk 500
vphi_phase phi_phase 0 pulse(0 1 {0.1*ts} 2n 2n {ts/2-2n} {ts})
bphi phi_source 0 v=v(supply)*v(phi_phase)
rphi phi_source phi 500

* Input at +0.25 FS throughout, 1k a side.
* Edge 256 comes at the end of the ramp, and the 256-cycle window runs from edge 296 to edge 551.
vinp inp_source 0 {vicm+vin/2}
rinp inp_source inp 1k
vinn inn_source 0 {vicm-vin/2}
rinn inn_source inn 1k

* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xdut vdd vdig 0 inp inn vrefp vrefn clk phi pd bit sdm

* The decimator's input flip-flop and the wire to it
cflop bit 0 5f
cwbit bit 0 10f

.save v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm) v(xdut.vbn)
.save v(supply)

.tran 1n {cycles*ts} 0 2n

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata slow_ramp.txt v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm) v(xdut.vbn) v(supply)
.endc
.end
