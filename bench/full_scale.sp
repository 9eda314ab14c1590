Whole modulator at full scale for 40 us, then +0.25 FS
.include ../netlist/sdm.spice

.param ts=781.25n
.param tramp=1u
.param cycles=346
.param vin=0.125
.param vfull=0.5
.param vicm=0.45
.param tfull=40u
.param tedge=10n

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

* Input at full scale from t=0 to 40 us, then +0.25 FS, 1k a side.
* Edge 90 is the first one 40 cycles after the step, and the 256-cycle window ends on edge 345.
vinp inp_source 0 pwl(0 {vicm+vfull/2} {tfull} {vicm+vfull/2} {tfull+tedge} {vicm+vin/2})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vicm-vfull/2} {tfull} {vicm-vfull/2} {tfull+tedge} {vicm-vin/2})
rinn inn_source inn 1k

* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xdut vdd vdig 0 inp inn vrefp vrefn clk phi pd bit sdm

* The decimator's input flip-flop and the wire to it
cflop bit 0 5f
cwbit bit 0 10f

.save v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm) v(xdut.vbn)
.save v(inp_source) v(inn_source)

.tran 1n {tramp+cycles*ts} 0 10n

* Step and tolerance as in sdm_dc
.options reltol=1e-3

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata full_scale.txt v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm) v(xdut.vbn) v(inp_source) v(inn_source)
.endc
.end
