Whole modulator current in power-down, reference pins and vdig included
.include ../netlist/sdm.spice

.param ts=781.25n
.param tramp=1u
.param cycles=32
.param vin=0.125
.param vicm=0.45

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

* Clock phases keep running in power-down, 2 ns edges through 500 ohm
vclk clk_source 0 pulse(0 {vdd} {tramp} 2n 2n {ts/2-2n} {ts})
rclk clk_source clk 500
vphi phi_source 0 pulse(0 {vdd} {tramp+0.1*ts} 2n 2n {ts/2-2n} {ts})
rphi phi_source phi 500

* Input at +0.25 FS, 1k a side
vinp inp_source 0 {vicm+vin/2}
rinp inp_source inp 1k
vinn inn_source 0 {vicm-vin/2}
rinn inn_source inn 1k

* Power-down asserted from the start, at vdig as the digital domain drives it
vpd pd_source 0 pwl(0 0 {tramp} {vdig})
rpd pd_source pd 500

xdut vdd vdig 0 inp inn vrefp vrefn clk phi pd bit sdm

* The decimator's input flip-flop and the wire to it
cflop bit 0 5f
cwbit bit 0 10f

.save v(clk) v(bit) v(vdig) v(vdd) v(xdut.xbias.g) v(xdut.xbias.a) v(xdut.vbn) v(xdut.vbp)
.save i(vsupply) i(vrefp_source) i(vrefn_source) i(vdig_source)

.tran 1n {tramp+cycles*ts} 0 2n

.control
run
set wr_singlescale
set wr_vecnames
wrdata power_down.txt v(clk) v(bit) v(vdig) v(vdd) v(xdut.xbias.g) v(xdut.xbias.a) v(xdut.vbn) v(xdut.vbp) i(vsupply) i(vrefp_source) i(vrefn_source) i(vdig_source)
.endc
.end
