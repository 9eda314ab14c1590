Whole modulator at +0.25 FS, powered down for 20 us in mid-run
.include ../netlist/sdm.spice

.param ts=781.25n
.param tramp=1u
.param vin=0.125
.param vicm=0.45

* pd falls 10 ns after a point of the clock period given as a fraction of it (0 for clk
* rising, 0.6 for phi falling), 64 periods after the ramp, and rises 20 us before that
.param pdphase=0
.param tfall={tramp+(64+pdphase)*ts+10n}
.param trise={tfall-20u}
.param tend={tfall+50u+257*ts}

* Supply and references, ramped together so that vrefp never leads vdd
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 2
vrefp_source refp 0 pwl(0 0 {tramp} {vrefp})
rrefp refp vrefp 20
vrefn_source refn 0 pwl(0 0 {tramp} {vrefn})
rrefn refn vrefn 20

* Digital supply for the shifter, ramped with vdd
vdig_source digital 0 pwl(0 0 {tramp} {vdig})
rdig digital vdig 2

* Clock phases from the bench, 2 ns edges through 500 ohm
vclk clk_source 0 pulse(0 {vdd} {tramp} 2n 2n {ts/2-2n} {ts})
rclk clk_source clk 500
vphi phi_source 0 pulse(0 {vdd} {tramp+0.1*ts} 2n 2n {ts/2-2n} {ts})
rphi phi_source phi 500

* Input at +0.25 FS, 1k a side
vinp inp_source 0 {vicm+vin/2}
rinp inp_source inp 1k
vinn inn_source 0 {vicm-vin/2}
rinn inn_source inn 1k

* Power-down pulse from the digital domain, 2 ns edges through 500 ohm
vpd pd_source 0 pwl(0 0 {trise} 0 {trise+2n} {vdig} {tfall} {vdig} {tfall+2n} 0)
rpd pd_source pd 500

xdut vdd vdig 0 inp inn vrefp vrefn clk phi pd bit sdm

* The decimator's input flip-flop and the wire to it
cflop bit 0 5f
cwbit bit 0 10f

.save v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm) v(xdut.vbn) v(pd)

.tran 1n {tend} 0 2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake_up.txt v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm) v(xdut.vbn) v(pd)
.endc
.end
