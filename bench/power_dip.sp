Whole modulator at +0.25 FS, vdd dipping to 0.3 V for 20 us while the references stay up
.include ../netlist/sdm.spice

.param ts=781.25n
.param tramp=1u
.param tdip={tramp+40*ts}
.param tback={tdip+22u}
.param vdip=0.3
.param cycles=384
.param vin=0.125
.param vicm=0.45

* vdd falls over 1 us, rests at vdip for 20 us and comes back over 1 us.
* The references and vdig ramp with the first vdd ramp and then stay up.
vsupply supply 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+21u} {vdip} {tback} {vdd})
rsupply supply vdd 2
vrefp_source refp 0 pwl(0 0 {tramp} {vrefp})
rrefp refp vrefp 20
vrefn_source refn 0 pwl(0 0 {tramp} {vrefn})
rrefn refn vrefn 20

* Digital supply for the shifter
vdig_source digital 0 pwl(0 0 {tramp} {vdig})
rdig digital vdig 2

* Clock phases from outside keep running through the dip, 2 ns edges through 500 ohm
vclk clk_source 0 pulse(0 {vdd} {tramp} 2n 2n {ts/2-2n} {ts})
rclk clk_source clk 500
vphi phi_source 0 pulse(0 {vdd} {tramp+0.1*ts} 2n 2n {ts/2-2n} {ts})
rphi phi_source phi 500

* Input at +0.25 FS, 1k a side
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
.save v(vdd) i(vsupply) i(vrefp_source) i(vrefn_source)

.tran 1n {tback+(cycles+1)*ts} 0 2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata power_dip.txt v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm) v(xdut.vbn) v(vdd) i(vsupply) i(vrefp_source) i(vrefn_source)
.endc
.end
