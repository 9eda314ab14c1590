Whole modulator with a -6 dBFS sine at 9 cycles in 4096, for the transistor-level spectrum
.include ../netlist/sdm.spice

.param ts=781.25n
.param tramp=1u
.param settle=256
.param record=4096
.param cycles={settle+record}
.param amplitude=0.2506
.param ftone={9/(record*ts)}
.param vicm=0.45
.csparam start={tramp+settle*ts}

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

* Differential sine of 0.2506 V peak (-6 dBFS of 0.5 V), 1k a side
vinp inp_source 0 sin({vicm} {amplitude/2} {ftone})
rinp inp_source inp 1k
vinn inn_source 0 sin({vicm} {-amplitude/2} {ftone})
rinn inn_source inn 1k

* Power-down held low, driven from the digital domain
vpd pd_source 0 0
rpd pd_source pd 500

xdut vdd vdig 0 inp inn vrefp vrefn clk phi pd bit sdm

* The decimator's input flip-flop and the wire to it
cflop bit 0 5f
cwbit bit 0 10f

.save v(clk) v(bit) v(vdig) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)

* Same step and tolerance as sdm_dc
.tran 1n {tramp+cycles*ts} 0 10n
.options reltol=1e-3

.control
run
rusage all

* Integrator swings over the record, differential
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
meas tran v1_max max v1 from=$&start
meas tran v1_min min v1 from=$&start
meas tran v2_max max v2 from=$&start
meas tran v2_min min v2 from=$&start

set wr_singlescale
set wr_vecnames
wrdata spectrum.txt v(clk) v(bit) v(vdig)
.endc
.end
